* pump gain bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vlock=0.6 offset_ps=0 error_ps=100 step_ps=20 period=12.5n
.csparam error_ps={error_ps} step_ps={step_ps}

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
xbias vdd 0 vdd ibias_pump ibias_vco vhold vvar bias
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
.ic v(vctrl)={vlock} v(vc1)={vlock} v(out)={vlock} v(xpfd.up_q)=0 v(xpfd.down_q)=0

.option method=trap klu
.control
* The loop's small-signal pump gain: the net charge of a reference cycle into the filter with
* FB error_ps early, on time and error_ps late, at the lock voltage, divided by the difference of
* the errors, over the whole span and over each half (down and up). Six cycles at each; the fifth
* pulse pair, at 56.25 ns, is measured from 50 to 62.5 ns, half a cycle either side of it. A 20 ps
* step limit keeps each run near a minute at typ.
let step = step_ps*1e-12
let charges = vector(3)
let pins = vector(3)
let run_index = 0
foreach sign -1 0 1
  let offset_now = $sign*error_ps
  alterparam offset_ps = $&offset_now
  reset
  tran $&step 75n 0 $&step
  let m.q = 1e30
  let m.ref_edge = 1e30
  let m.fb_edge = 1e30
  meas tran m.q integ i(vsense) from=50n to=62.5n
  let half = 0.5*v(vdd)
  meas tran m.ref_edge when v(ref)=half rise=1 from=50n
  meas tran m.fb_edge when v(fb)=half rise=1 from=50n
  if abs(m.q) + abs(m.ref_edge) + abs(m.fb_edge) > 1e20
    echo "error: a measure of the run at $&offset_now ps failed"
  end
  let charges[run_index] = m.q
  let pins[run_index] = m.fb_edge - m.ref_edge
  let charge_fc = m.q*1e15
  let pin_ps = pins[run_index]*1e12
  echo "run at $&offset_now ps: at the pins $&pin_ps ps, net charge $&charge_fc fC"
  let run_index = run_index + 1
end
let pump_gain_ma = (charges[2] - charges[0])/(pins[2] - pins[0])*1e3
let gain_offset_fc = (charges[2] + charges[0])/2*1e15
let down_gain_ma = (charges[1] - charges[0])/(pins[1] - pins[0])*1e3
let up_gain_ma = (charges[2] - charges[1])/(pins[2] - pins[1])*1e3
if pump_gain_ma < 0.1
  echo "error: net charge does not rise with the FB error ($&pump_gain_ma mA)"
end
echo "pump_gain_ma = $&pump_gain_ma"
echo "gain_offset_fc = $&gain_offset_fc"
echo "down_gain_ma = $&down_gain_ma"
echo "up_gain_ma = $&up_gain_ma"
.endc
.end
