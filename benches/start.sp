* pump start bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param ramp_us=0.5 enable_us=1.5 stop_us=20 step_ns=10
.csparam enable_us={enable_us} stop_us={stop_us} step_ns={step_ns}

* supplies from zero, the pump on its own source
* The supplies ramp up with the bias block off, and the enable comes a microsecond after they are
* up. An operating point with the block off failed to converge at some corners, because leakage
* alone sets several of the pump's nodes there.
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vsupply_pump vdd_pump 0 pwl(0 0 {ramp_us*1u} {vdd})
vlogic vdd_logic 0 pwl(0 0 {ramp_us*1u} {vdd})

* bias enable from off through a kit buffer, as the logic drives it
venable enable_source 0 pwl(0 0 {enable_us*1u} 0 {enable_us*1u+100p} {vdd})
xenable_buf bias_enable enable_source vdd_logic 0 sg13g2_buf_1

* pump off and HOLD on, as in the bank search, with the detector idle
vpump_enable pump_enable_source 0 0
vhold hold_source 0 pwl(0 0 {ramp_us*1u} {vdd})
vup up_source 0 0
vupb upb_source 0 pwl(0 0 {ramp_us*1u} {vdd})
vdn dn_source 0 0
vdnb dnb_source 0 pwl(0 0 {ramp_us*1u} {vdd})
xpump_enable_buf pump_enable pump_enable_source vdd_logic 0 sg13g2_buf_1
xhold_buf hold hold_source vdd_logic 0 sg13g2_buf_1
xup_buf up up_source vdd_logic 0 sg13g2_buf_1
xupb_buf upb upb_source vdd_logic 0 sg13g2_buf_1
xdn_buf dn dn_source vdd_logic 0 sg13g2_buf_1
xdnb_buf dnb dnb_source vdd_logic 0 sg13g2_buf_1

* bias block, with the pump's reference current read at its port
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
rvco_load ibias_vco vdd 10k
vreference ibias_port ibias_pump 0
xpump up upb dn dnb pump_enable hold vhold ibias_port vctrl vc1 vdd_pump 0 pump

* filter, wire and the varactor channel
xfilter vctrl vc1 0 filter
xwire_vctrl vctrl 0 cparasitic c=5f
xvaractor_channel vctrl 0 cap_cmim w=19.8u l=19.8u

.option method=trap klu
.control
let stop = stop_us*1e-6
let step = step_ns*1e-9
tran $&step $&stop 0 $&step uic
let reference_ua = i(vreference)*1e6
let replica_mv = (v(xpump.replica) - v(vhold))*1e3
let pump_ma = -i(vsupply_pump)*1e3
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata start.data reference_ua replica_mv pump_ma v(xpump.cascode_p) v(xpump.bias_n) v(xpump.trim) v(ibias_port) v(vhold)
let enable_s = enable_us*1e-6
echo "enable_s = $&enable_s"
echo "stop_s = $&stop"
rusage everything
.endc
.end
