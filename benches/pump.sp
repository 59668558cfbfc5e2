* pump bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vout=0.6

vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* steering inputs through kit cells, both halves at 100 ns, up alone at 150 ns, down alone at 200 ns
vup up_source 0 pwl(0 0 100n 0 100.08n {vdd} 102n {vdd} 102.08n 0 150n 0 150.08n {vdd} 152n {vdd} 152.08n 0)
vdn dn_source 0 pwl(0 0 100n 0 100.08n {vdd} 102n {vdd} 102.08n 0 200n 0 200.08n {vdd} 202n {vdd} 202.08n 0)
xup_buf up up_source vdd 0 sg13g2_buf_4
xupb_inv upb up_source vdd 0 sg13g2_inv_4
xdn_buf dn dn_source vdd 0 sg13g2_buf_4
xdnb_inv dnb dn_source vdd 0 sg13g2_inv_4
venable enable_source 0 {vdd}
vhold hold_source 0 0
xenable_buf enable enable_source vdd 0 sg13g2_buf_1
xhold_buf hold hold_source vdd 0 sg13g2_buf_1

* bias block as the reference
xbias vdd 0 vdd 0 ibias_pump ibias_vco vhold vvar bias
rvco_load ibias_vco vdd 10k

* control node held at vout, C1 node at the hold voltage through the filter resistor
xpump up upb dn dnb enable hold vhold ibias_pump out vc1 vdd_pump 0 pump
vout out 0 {vout}
xfilter_res vc1 out 0 rppd w=2u l=9.04u

.option method=trap klu
.control
* Steps up to 200 ps between the pulses; the currents move by under 0.1% against 20 ps steps.
tran 20p 230n 0 200p

* average each current over the second nanosecond of its pulse
meas tran m.i_both avg i(vout) from=101n to=102n
meas tran m.i_up avg i(vout) from=151n to=152n
meas tran m.i_down avg i(vout) from=201n to=202n
meas tran m.i_idle avg i(vout) from=130n to=145n
let pump_power = -v(vdd_pump)*i(vsupply_pump)
meas tran m.p_pump avg pump_power from=120n to=145n

* down current from the both-on pulse, where the dummy node is undisturbed
let iup_ma = m.i_up*1e3
let idn_ma = (m.i_up - m.i_both)*1e3
let idn_alone_ma = -m.i_down*1e3
let mismatch_pct = 100*m.i_both/m.i_up
let idle_ua = m.i_idle*1e6
let pump_mw = m.p_pump*1e3
echo "iup_ma = $&iup_ma"
echo "idn_ma = $&idn_ma"
echo "idn_alone_ma = $&idn_alone_ma"
echo "mismatch_pct = $&mismatch_pct"
echo "idle_ua = $&idle_ua"
echo "pump_mw = $&pump_mw"
rusage everything
.endc
.end
