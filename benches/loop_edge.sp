* feedback buffer bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param edge=60p
.csparam half={vdd/2}

* supplies
vsupply vdd 0 {vdd}

* the fitted oscillator's edge network into the kit buffer that drives FB, with the detector as its load
vsource raw_source 0 pulse(0 {vdd} 1n {edge} {edge} 3n 6n)
rsource raw_source raw 100
xdrive fb raw vdd 0 sg13g2_buf_2
xwfb fb 0 cparasitic c=6f
vref ref 0 0
xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd

* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap klu
.tran 2p 2.5n 0 2p

.control
run
let delay.rise = -1
let delay.input = -1
meas tran delay.input when v(raw_source)=$&half rise=1
meas tran delay.rise when v(fb)=$&half rise=1
if delay.rise < 0 or delay.input < 0
  echo "measurement failed: buffer edges"
else
  let buffer_delay_ps = (delay.rise-delay.input)*1e12
  echo "buffer_delay_ps = $&buffer_delay_ps"
end
rusage everything
.endc
.end
