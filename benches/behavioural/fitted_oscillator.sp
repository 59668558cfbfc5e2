* fitted oscillator and divider
* The run folder's fitted.spice holds the corner's models: fitted_phase (d_osc, the tuning
* curve divided by N and the start phase), fitted_delay (d_and, the divider delay) and
* fitted_edge (dac_bridge).
.subckt fitted_oscillator vctrl fb vdd vss load=0.6p pole_hz=1g zero_hz=1g fb_start=10n

* varactor channel and wires on VCTRL (ideal capacitor)
cload vctrl vss {load}

* Tuning port lag: an ideal buffer drives a lead-lag network whose pole and zero are
* those measured from VCTRL to frequency. Equal pole and zero make the port static.
bport port_in vss v=v(vctrl)
rlag port_in tune {max(1/(6.283185307179586*pole_hz*1p)-1/(6.283185307179586*zero_hz*1p), 1m)}
rlead tune lead {1/(6.283185307179586*zero_hz*1p)}
clead lead vss 1p

* One phase integrator at the FB rate makes FB directly. d_osc is an ideal controlled
* oscillator, and its events give breakpoints, so the time step cannot skip an FB edge as
* it can skip a behavioural source's ramp. d_osc ignores its own output delays.
aphase tune count fitted_phase

* Hold FB low until fb_start, which falls in its low half. The gate's delay is an ideal
* delay that stands for the divider's.
vgate gate_source vss pwl(0 0 {fb_start} 0 {fb_start+100p} 1)
agate [gate_source] [gate] fitted_gate
.model fitted_gate adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
adelay [count gate] edge fitted_delay

* FB edge through the kit buffer that drives the detector in the divider
abridge [edge] [raw_source] fitted_edge
rraw raw_source raw 100
xdrive fb raw vdd vss sg13g2_buf_2
.ends fitted_oscillator
