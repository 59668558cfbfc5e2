* pump balance bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vlock=0.6 offset_ps=0 first_ps=0 gain_fc_per_ps=0.95 spread_ps=4 tolerance=1e-3 period=12.5n
.param settle_cycles=3 measure_cycles=2 hold_cycles=0
.csparam first_ps={first_ps} gain_fc_per_ps={gain_fc_per_ps} spread_ps={spread_ps} tolerance={tolerance}
.csparam settle_cycles={settle_cycles} measure_cycles={measure_cycles} hold_cycles={hold_cycles}

vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* reference and feedback clocks through kit buffers, feedback late by offset_ps
vref ref_source 0 pulse(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
vfb fb_source 0 pulse(0 {vdd} {period/2+offset_ps*1p} 80p 80p {period/2-80p} {period})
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

* The pump current is read by a zero-volt source ahead of the filter.
vsense out vctrl 0

* filter, wire and the varactor channel
* A 0.6 pF cap_cmim stands for the varactor's channel capacitance on VCTRL.
xfilter vctrl vc1 0 filter
xwire_vctrl vctrl 0 cparasitic c=5f
xvaractor_channel vctrl 0 cap_cmim w=19.8u l=19.8u

* Integrate the pump current on its own 1 pF, 1 mV a femtocoulomb. The simulator integrates it
* exactly as it integrates the filter's charge, whereas meas integ on the current's spikes read
* 1.5 fC a cycle high at 10 ps steps.
fcharge 0 charge vsense 1
ccharge charge 0 1p

* Preset the filter at the lock voltage and start both detector flip-flops clear, so that
* no start-up pulse moves C1.
* Each flip-flop starts with q low and qn high, so that its keeper starts in one state; with q
* alone set, KLU's operating point under mismatch at slow failed at seed 1.
.ic v(vctrl)={vlock} v(vc1)={vlock} v(out)={vlock} v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd} v(charge)=0

* Steps are left to the truncation error with trtol=1, up to 200 ps. With the default trtol of 7
* VCTRL ran 6 mV away in five cycles at 0 ps, and a fixed 10 ps step costs 2.7 times as much for
* a net charge within 0.3 fC a cycle of this one.
.option method=trap klu
.control
let cycle = 12.5e-9
let offsets = vector(3)
let charges = vector(3)
let skews = vector(3)
let ripples = vector(3)
let held = vector(2)
let run_index = 0

* Settle each run from the preset, then take the net charge of whole cycles that run from
* mid-cycle to mid-cycle, so that each holds one pulse pair. The first run's charge and the
* expected pump gain place the zero, and the other two runs lie spread_ps either side of it.
* One cycle's charge carries about 1 fC of numerical noise, so the line is fitted to all three
* runs over a span of 2 spread_ps rather than taken from two runs a few picoseconds apart.
foreach run first second third
  if run_index = 0
    let offsets[0] = first_ps
  else
    let guess = offsets[0] - charges[0]/gain_fc_per_ps
    let side = 2*run_index - 3
    let offsets[run_index] = guess + side*spread_ps
  end
  let offset_now = offsets[run_index]

  * rebuild at this offset
  * Set the options after reset, because reset restores the defaults.
  alterparam offset_ps = $&offset_now
  reset
  option reltol=$&tolerance trtol=1
  let start = settle_cycles*cycle
  let stop = (settle_cycles + measure_cycles)*cycle
  let end = stop + 1e-9
  tran 200p $&end 0 200p

  * net charge a cycle
  let m.q_start = 1e30
  let m.q_stop = 1e30
  meas tran m.q_start find v(charge) at=$&start
  meas tran m.q_stop find v(charge) at=$&stop
  let charge_fc = (m.q_stop - m.q_start)*1e3/measure_cycles

  * FB against REF at the detector pins, and the ripple of the last cycle
  let half = 0.5*v(vdd)
  let last = stop - cycle
  let m.ref_edge = 1e30
  let m.fb_edge = 1e30
  let m.vctrl_high = 1e30
  let m.vctrl_low = 1e30
  meas tran m.ref_edge when v(ref)=half rise=1 from=$&last
  meas tran m.fb_edge when v(fb)=half rise=1 from=$&last
  meas tran m.vctrl_high max v(vctrl) from=$&last to=$&stop
  meas tran m.vctrl_low min v(vctrl) from=$&last to=$&stop
  let pin_offset_ps = (m.fb_edge - m.ref_edge)*1e12
  let ripple_mv = (m.vctrl_high - m.vctrl_low)*1e3

  * refuse a run whose measures kept their preset
  let missing = abs(m.q_start) + abs(m.q_stop) + abs(m.ref_edge) + abs(m.fb_edge) + abs(m.vctrl_high) + abs(m.vctrl_low)
  if missing > 1e20
    echo "error: a measure of the $run run failed"
  end
  let charges[run_index] = charge_fc
  let skews[run_index] = pin_offset_ps - offset_now
  let ripples[run_index] = ripple_mv
  echo "run $run: offset $&offset_now ps, at the pins $&pin_offset_ps ps, net charge $&charge_fc fC, VCTRL ripple $&ripple_mv mV"
  let run_index = run_index + 1
end

* each run's point for the fit
let offset_first = offsets[0]
let charge_first = charges[0]
let skew_first = skews[0]
let ripple_first = ripples[0]
let offset_second = offsets[1]
let charge_second = charges[1]
let skew_second = skews[1]
let ripple_second = ripples[1]
let offset_third = offsets[2]
let charge_third = charges[2]
let skew_third = skews[2]
let ripple_third = ripples[2]
echo "offset_first_ps = $&offset_first"
echo "charge_first_fc = $&charge_first"
echo "skew_first_ps = $&skew_first"
echo "ripple_first_mv = $&ripple_first"
echo "offset_second_ps = $&offset_second"
echo "charge_second_fc = $&charge_second"
echo "skew_second_ps = $&skew_second"
echo "ripple_second_mv = $&ripple_second"
echo "offset_third_ps = $&offset_third"
echo "charge_third_fc = $&charge_third"
echo "skew_third_ps = $&skew_third"
echo "ripple_third_mv = $&ripple_third"

* hold at the zero for the spur
if hold_cycles > 0
  * least-squares line through the three runs
  let offset_mean = mean(offsets)
  let charge_mean = mean(charges)
  let slope = mean((offsets - offset_mean)*(charges - charge_mean))/mean((offsets - offset_mean)^2)
  if slope < 0.3
    echo "error: net charge does not rise with the offset ($&slope fC/ps)"
  end
  let held[0] = offset_mean - charge_mean/slope
  let offset_zero = held[0]
  alterparam offset_ps = $&offset_zero
  reset
  option reltol=$&tolerance trtol=1
  let start = settle_cycles*cycle
  let stop = (settle_cycles + hold_cycles)*cycle
  let end = stop + 1e-9
  tran 200p $&end 0 200p
  let m.q_start = 1e30
  let m.q_stop = 1e30
  meas tran m.q_start find v(charge) at=$&start
  meas tran m.q_stop find v(charge) at=$&stop
  if abs(m.q_start) + abs(m.q_stop) > 1e20
    echo "error: a measure of the hold run failed"
  end
  let held[1] = (m.q_stop - m.q_start)*1e3/hold_cycles
  let offset_zero = held[0]
  let hold_charge = held[1]
  echo "offset_hold_ps = $&offset_zero"
  echo "charge_hold_fc = $&hold_charge"
  set filetype=binary
  write hold.raw v(vctrl) v(ref) v(fb)
end
.endc
.end
