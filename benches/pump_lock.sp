* pump lock bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vlock=0.6 offset_ps=0 first_ps=-40 second_ps=0 tolerance=1e-3 step_ps=10 period=12.5n
.csparam first_ps={first_ps} second_ps={second_ps} tolerance={tolerance} step_ps={step_ps}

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

* Preset the filter at the lock voltage and start both detector flip-flops clear, so that
* no start-up pulse moves C1.
* Each flip-flop starts with q low and qn high, so that its keeper starts in one state; with q
* alone set, KLU's operating point under mismatch at slow failed at seed 1.
.ic v(vctrl)={vlock} v(vc1)={vlock} v(out)={vlock} v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap klu
.control
let step = step_ps*1e-12
let offsets = vector(3)
let charges = vector(3)
let offsets[0] = first_ps
let offsets[1] = second_ps
let run_index = 0

* Run ten reference cycles at each offset and average the net charge of the last four. Each
* window runs from mid-cycle to mid-cycle, so that it holds one whole pulse pair.
foreach run first second zero
  if run_index = 2
    let offsets[2] = offsets[0] - charges[0]*(offsets[1] - offsets[0])/(charges[1] - charges[0])
  end
  let offset_now = offsets[run_index]

  * rebuild at this offset
  * Set reltol after reset, because reset restores the default options.
  alterparam offset_ps = $&offset_now
  reset
  option reltol=$&tolerance
  tran $&step 125n 0 $&step

  * net charge into the filter
  let m.q6 = 1e30
  let m.q7 = 1e30
  let m.q8 = 1e30
  let m.q9 = 1e30
  meas tran m.q6 integ i(vsense) from=75n to=87.5n
  meas tran m.q7 integ i(vsense) from=87.5n to=100n
  meas tran m.q8 integ i(vsense) from=100n to=112.5n
  meas tran m.q9 integ i(vsense) from=112.5n to=125n
  let charge_fc = (m.q6 + m.q7 + m.q8 + m.q9)/4*1e15
  let drift_fc = (m.q9 - m.q6)*1e15

  * offset at the detector pins, ripple of the last cycle
  let half = 0.5*v(vdd)
  let m.ref_edge = 1e30
  let m.fb_edge = 1e30
  let m.vctrl_high = 1e30
  let m.vctrl_low = 1e30
  meas tran m.ref_edge when v(ref)=half rise=1 from=112.5n
  meas tran m.fb_edge when v(fb)=half rise=1 from=112.5n
  meas tran m.vctrl_high max v(vctrl) from=112.5n to=125n
  meas tran m.vctrl_low min v(vctrl) from=112.5n to=125n
  let pin_offset_ps = (m.fb_edge - m.ref_edge)*1e12
  let ripple_mv = (m.vctrl_high - m.vctrl_low)*1e3

  * refuse a run whose measures kept their preset
  let missing = abs(m.q6) + abs(m.q7) + abs(m.q8) + abs(m.q9) + abs(m.ref_edge) + abs(m.fb_edge) + abs(m.vctrl_high) + abs(m.vctrl_low)
  if missing > 1e20
    echo "error: a measure of the $run run failed"
  end
  let charges[run_index] = charge_fc
  echo "run $run: offset $&offset_now ps, at the pins $&pin_offset_ps ps, net charge $&charge_fc fC (drift $&drift_fc fC over three cycles), VCTRL ripple $&ripple_mv mV"
  let run_index = run_index + 1
end

* refine the zero from the bracket point of opposite sign
let partner = 0
if charges[0]*charges[2] > 0
  let partner = 1
end
let slope = (charges[2] - charges[partner])/(offsets[2] - offsets[partner])
let zero_offset = offsets[2] - charges[2]/slope
let static_phase_ps = zero_offset
let vctrl_ripple_mv = ripple_mv
let charge_slope = slope
if slope < 0.3
  echo "error: net charge does not rise with the offset ($&charge_slope fC/ps)"
end
echo "static_phase_ps = $&static_phase_ps"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
.endc
.end
