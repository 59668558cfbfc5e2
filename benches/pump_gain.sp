* pump gain bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vlock=0.6 error_ps=100 step_ps=20 edge=0.5n
.csparam step_ps={step_ps}

vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* one reference edge shared by three copies of the loop's detector, pump and filter
vref ref_source 0 pwl(0 0 {edge} 0 {edge+80p} {vdd})
venable enable_source 0 {vdd}
vhold hold_source 0 0
xenable_buf enable enable_source vdd 0 sg13g2_buf_1
xhold_buf hold hold_source vdd 0 sg13g2_buf_1

* FB late by error_ps
vfb_late fb_source_late 0 pwl(0 0 {edge+error_ps*1p} 0 {edge+error_ps*1p+80p} {vdd})
xref_buf_late ref_late ref_source vdd 0 sg13g2_buf_2
xfb_buf_late fb_late fb_source_late vdd 0 sg13g2_buf_2
xbias_late vdd 0 vdd 0 ibias_pump_late ibias_vco_late vhold_late vvar_late bias
rvco_load_late ibias_vco_late vdd 10k
xpfd_late ref_late fb_late up_late upb_late dn_late dnb_late phase_ok_late vdd 0 pfd
xpump_late up_late upb_late dn_late dnb_late enable hold vhold_late ibias_pump_late out_late vc1_late vdd_pump 0 pump
xwire_up_late up_late 0 cparasitic c=3f
xwire_upb_late upb_late 0 cparasitic c=3f
xwire_dn_late dn_late 0 cparasitic c=3f
xwire_dnb_late dnb_late 0 cparasitic c=3f
vsense_late out_late vctrl_late 0
xfilter_late vctrl_late vc1_late 0 filter
xwire_vctrl_late vctrl_late 0 cparasitic c=5f
xvaractor_channel_late vctrl_late 0 cap_cmim w=19.8u l=19.8u

* FB on time
vfb_on fb_source_on 0 pwl(0 0 {edge} 0 {edge+80p} {vdd})
xref_buf_on ref_on ref_source vdd 0 sg13g2_buf_2
xfb_buf_on fb_on fb_source_on vdd 0 sg13g2_buf_2
xbias_on vdd 0 vdd 0 ibias_pump_on ibias_vco_on vhold_on vvar_on bias
rvco_load_on ibias_vco_on vdd 10k
xpfd_on ref_on fb_on up_on upb_on dn_on dnb_on phase_ok_on vdd 0 pfd
xpump_on up_on upb_on dn_on dnb_on enable hold vhold_on ibias_pump_on out_on vc1_on vdd_pump 0 pump
xwire_up_on up_on 0 cparasitic c=3f
xwire_upb_on upb_on 0 cparasitic c=3f
xwire_dn_on dn_on 0 cparasitic c=3f
xwire_dnb_on dnb_on 0 cparasitic c=3f
vsense_on out_on vctrl_on 0
xfilter_on vctrl_on vc1_on 0 filter
xwire_vctrl_on vctrl_on 0 cparasitic c=5f
xvaractor_channel_on vctrl_on 0 cap_cmim w=19.8u l=19.8u

* FB early by error_ps
vfb_early fb_source_early 0 pwl(0 0 {edge-error_ps*1p} 0 {edge-error_ps*1p+80p} {vdd})
xref_buf_early ref_early ref_source vdd 0 sg13g2_buf_2
xfb_buf_early fb_early fb_source_early vdd 0 sg13g2_buf_2
xbias_early vdd 0 vdd 0 ibias_pump_early ibias_vco_early vhold_early vvar_early bias
rvco_load_early ibias_vco_early vdd 10k
xpfd_early ref_early fb_early up_early upb_early dn_early dnb_early phase_ok_early vdd 0 pfd
xpump_early up_early upb_early dn_early dnb_early enable hold vhold_early ibias_pump_early out_early vc1_early vdd_pump 0 pump
xwire_up_early up_early 0 cparasitic c=3f
xwire_upb_early upb_early 0 cparasitic c=3f
xwire_dn_early dn_early 0 cparasitic c=3f
xwire_dnb_early dnb_early 0 cparasitic c=3f
vsense_early out_early vctrl_early 0
xfilter_early vctrl_early vc1_early 0 filter
xwire_vctrl_early vctrl_early 0 cparasitic c=5f
xvaractor_channel_early vctrl_early 0 cap_cmim w=19.8u l=19.8u

* Preset every filter at the lock voltage and start the detectors clear, so that each copy
* meets its edge pair from rest.
.ic v(vctrl_late)={vlock} v(vc1_late)={vlock} v(out_late)={vlock} v(xpfd_late.up_q)=0 v(xpfd_late.down_q)=0 v(xpfd_late.up_qn)={vdd} v(xpfd_late.down_qn)={vdd}
.ic v(vctrl_on)={vlock} v(vc1_on)={vlock} v(out_on)={vlock} v(xpfd_on.up_q)=0 v(xpfd_on.down_q)=0 v(xpfd_on.up_qn)={vdd} v(xpfd_on.down_qn)={vdd}
.ic v(vctrl_early)={vlock} v(vc1_early)={vlock} v(out_early)={vlock} v(xpfd_early.up_q)=0 v(xpfd_early.down_q)=0 v(xpfd_early.up_qn)={vdd} v(xpfd_early.down_qn)={vdd}

.option method=trap klu
.control
* The charge of a step's first cycle: what each pump puts into its filter within a reference
* period of the edge pair. Steps over 20 ps moved the charges by several fC, so the limit stays.
let step = step_ps*1e-12
tran 20p 12.5n 0 $&step
let half = 0.5*v(vdd)
let failed = 0
foreach copy late on early
  let m.q = 1e30
  let m.ref_edge = 1e30
  let m.fb_edge = 1e30
  meas tran m.q integ i(vsense_$copy) from=0 to=12.5n
  meas tran m.ref_edge when v(ref_$copy)=half rise=1
  meas tran m.fb_edge when v(fb_$copy)=half rise=1
  if abs(m.q) + abs(m.ref_edge) + abs(m.fb_edge) > 1e20
    echo "error: a measure of the $copy copy failed"
    let failed = 1
  end
  let charge_$copy = m.q
  let pins_$copy = m.fb_edge - m.ref_edge
  let charge_fc = m.q*1e15
  let pins_ps = pins_$copy*1e12
  echo "$copy copy: FB at the pins $&pins_ps ps, net charge $&charge_fc fC"
end

* each half against the copy on time
if failed = 0
  let up_gain_ma = (charge_late - charge_on)/(pins_late - pins_on)*1e3
  let down_gain_ma = (charge_on - charge_early)/(pins_on - pins_early)*1e3
  let on_charge_fc = charge_on*1e15
  if up_gain_ma < 0.1 or down_gain_ma < 0.1
    echo "error: net charge does not rise with the FB error (up $&up_gain_ma mA, down $&down_gain_ma mA)"
  else
    echo "up_gain_ma = $&up_gain_ma"
    echo "down_gain_ma = $&down_gain_ma"
    echo "on_charge_fc = $&on_charge_fc"
  end
end
rusage everything
.endc
.end
