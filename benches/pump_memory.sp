* pump memory bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vctrl_start={vdd/2} c1_start={vdd/2} late_ps=200 late_cycles=10 on_cycles=5 tolerance=1e-3 step=200p
.param period=12.5n
.csparam late_ps={late_ps} late_cycles={late_cycles} on_cycles={on_cycles} tolerance={tolerance} step={step}

vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* reference and feedback clocks through kit buffers
* Each pulse is high for a quarter period, so that no source moves at the mid-cycle points where
* the cycles are cut and where the second run starts.
vref ref_source 0 pulse(0 {vdd} {period/2} 80p 80p {period/4-80p} {period})
vfb_on fb_on 0 pulse(0 {vdd} {period/2} 80p 80p {period/4-80p} {period})
vfb_late fb_late 0 pulse(0 {vdd} {period/2+late_ps*1p} 80p 80p {period/4-80p} {period})
bfb fb_source 0 v = time < {late_cycles*period} ? v(fb_late) : v(fb_on)
xref_buf ref ref_source vdd 0 sg13g2_buf_2
xfb_buf fb fb_source vdd 0 sg13g2_buf_2

* enable and hold through kit buffers
venable enable_source 0 {vdd}
vhold hold_source 0 0
xenable_buf enable enable_source vdd 0 sg13g2_buf_1
xhold_buf hold hold_source vdd 0 sg13g2_buf_1

* bias, detector and pump as in the loop
xbias vdd 0 vdd 0 ibias_pump ibias_vco vhold vvar bias
rvco_load ibias_vco vdd 10k
xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd
xpump up upb dn dnb enable hold vhold ibias_pump out vc1 vdd_pump 0 pump
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f

* pump current read ahead of the filter
vsense out vctrl 0

* filter, wire and the varactor channel
* A 0.6 pF cap_cmim stands for the varactor's channel capacitance on VCTRL.
xfilter vctrl vc1 0 filter
xwire_vctrl vctrl 0 cparasitic c=5f
xvaractor_channel vctrl 0 cap_cmim w=19.8u l=19.8u

* pump charge on 1 pF, 1 mV a femtocoulomb
fcharge 0 charge vsense 1
ccharge charge 0 1p

* Preset the filter and start both detector flip-flops clear. Every other node, the dummy node
* and the trim gate among them, starts from the operating point, which holds no memory.
* Each flip-flop starts with q low and qn high, so that its keeper starts in one state; with q
* alone set, KLU's operating point under mismatch at slow failed at seed 1.
.ic v(vctrl)={vctrl_start} v(vc1)={c1_start} v(out)={vctrl_start} v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd} v(charge)=0

.option method=trap klu
.control
let cycle = 12.5e-9
let failed = 0

* first run from VHOLD, late cycles and then on-time cycles
option reltol=$&tolerance trtol=1
let end = (late_cycles + on_cycles)*cycle + 1e-9
tran $&step $&end 0 $&step

* integrated charge at every mid-cycle point
let boundary = 0
while boundary <= late_cycles + on_cycles
  let at_time = boundary*cycle
  let m.charge = 1e30
  meas tran m.charge find v(charge) at=$&at_time
  if abs(m.charge) > 1e20
    let failed = 1
  end
  let value = m.charge
  echo "first_charge_$&boundary = $&value"
  let boundary = boundary + 1
end

* The carried state is read at the mid-cycle point that ends the late cycles, where the pump is
* idle, and the second run's first counted cycle starts there with the same step and tolerance.
* It gets no lead cycles, because the zero resistor and VCTRL's capacitance settle in about one
* reference period and would move the filter away from the carried state. The detector is clear
* between pulses in both runs, so only what the operating point resets (the pump's dummy node and
* trim gate, and the bias) differs.
let carry_time = late_cycles*cycle
let m.vctrl_carried = 1e30
let m.c1_carried = 1e30
meas tran m.vctrl_carried find v(vctrl) at=$&carry_time
meas tran m.c1_carried find v(vc1) at=$&carry_time
if abs(m.vctrl_carried) + abs(m.c1_carried) > 1e20
  let failed = 1
end
let vctrl_carried = m.vctrl_carried
let c1_carried = m.c1_carried
echo "vctrl_carried_v = $&vctrl_carried"
echo "c1_carried_v = $&c1_carried"

* second run from the carried state, on time only
alterparam vctrl_start = $&vctrl_carried
alterparam c1_start = $&c1_carried
alterparam late_ps = 0
reset
option reltol=$&tolerance trtol=1
let end = on_cycles*cycle + 1e-9
tran $&step $&end 0 $&step
let boundary = 0
while boundary <= on_cycles
  let at_time = boundary*cycle
  let m.charge = 1e30
  meas tran m.charge find v(charge) at=$&at_time
  if abs(m.charge) > 1e20
    let failed = 1
  end
  let value = m.charge
  echo "second_charge_$&boundary = $&value"
  let boundary = boundary + 1
end

* VCTRL and C1 at the second run's start, as the operating point placed them
let m.vctrl_start = 1e30
let m.c1_start = 1e30
meas tran m.vctrl_start find v(vctrl) at=0
meas tran m.c1_start find v(vc1) at=0
let vctrl_second = m.vctrl_start
let c1_second = m.c1_start
echo "vctrl_second_v = $&vctrl_second"
echo "c1_second_v = $&c1_second"

if failed > 0
  echo "error: a measure of the memory runs failed"
end
.endc
.end
