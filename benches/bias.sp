* bias bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param tenable=100n tbias=2u thold=2.5u vstart=0.3

* supplies, the bias block on its own
vsupply vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}

* enable and hold through kit buffers
* The transient starts from the pwl's zero, the bias block off. Its dc value serves the later
* operating point, which gives the settled levels with the block enabled.
venable enable_source 0 dc {vdd} pwl(0 0 {tenable} 0 {tenable+80p} {vdd})
vhold_drive hold_source 0 pwl(0 0 {thold} 0 {thold+80p} {vdd})
xenable_buf enable enable_source vdd 0 sg13g2_buf_2
xhold_buf hold hold_source vdd 0 sg13g2_buf_2

xbias vdd_bias 0 enable 0 ibias_pump ibias_vco vhold vvar bias

* pump as the load of the pump reference and the hold voltage, idle and disabled
vsense_pump ibias_pump pump_port 0
xpump 0 vdd 0 vdd 0 hold vhold pump_port vctrl vc1 vdd 0 pump
xfilter vctrl vc1 0 filter
xwire_vctrl vctrl 0 cparasitic c=5f

* oscillator reference diode as the load of the oscillator bias
vsense_vco ibias_vco vco_port 0
xvco_diode vco_port vco_port vdd vdd sg13_lv_pmos w=10u l=0.5u
xvco_copy vco_copy vco_port vdd vdd sg13_lv_pmos w=10u l=0.5u
vvco_copy vco_copy 0 {vdd/2}

* varactor gates on vvar, tank nodes at their rest voltage
vtank tank 0 {vdd/2}
xvaractor tank tank vctrl vvar 0 varactor

* hold C1 away from the hold voltage until just before hold
vprecharge precharge 0 {vstart}
vprecharge_control precharge_on 0 pwl(0 1 {thold-100n} 1 {thold-99n} 0)
sprecharge vc1 precharge precharge_on 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.option method=trap klu
.csparam tenable={tenable}
.csparam tbias_end={tenable+tbias}
.csparam thold={thold}
.csparam tstop={thold+1u}
.control
* settled levels with the bias enabled
op
let vvar_final = v(vvar)
let vhold_final = v(vhold)
let vdd_final = v(vdd_bias)
let replica_final = v(xbias.var_replica)

* enable from off, hold after the bias state
tran 1n $&tstop
setplot tran1

* read the outputs at the end of the bias state
let bias_from = tbias_end - 0.1u
meas tran m.ibias_pump_ua avg i(vsense_pump) from=$&bias_from to=$&tbias_end
meas tran m.ibias_vco_ua avg i(vsense_vco) from=$&bias_from to=$&tbias_end
meas tran m.boost_gate_v avg v(xbias.boost_gate) from=$&bias_from to=$&tbias_end
meas tran m.bypass_gate_v avg v(xbias.bypass_gate) from=$&bias_from to=$&tbias_end
let supply_power = -v(vdd_bias)*i(vsupply_bias)
meas tran m.pbias avg supply_power from=$&bias_from to=$&tbias_end
let ibias_pump_ua = -m.ibias_pump_ua*1e6
let ibias_vco_ua = -m.ibias_vco_ua*1e6
let bias_mw = m.pbias*1e3
let vvar_headroom_mv = (op1.vdd_final - op1.vvar_final)*1e3
let boost_vsg_v = op1.vdd_final - m.boost_gate_v
let bypass_vsg_v = op1.vdd_final - m.bypass_gate_v
let vvar_filter_offset_mv = (op1.vvar_final - op1.replica_final)*1e3

* time vvar and vhold into 10 mV of their settled levels
let vvar_error = abs(v(vvar) - op1.vvar_final)
let vhold_error = abs(v(vhold) - op1.vhold_final)
meas tran m.vvar_end_error find vvar_error at=$&tbias_end
meas tran m.vvar_settled when vvar_error=0.01 cross=last from=$&tenable to=$&tbias_end
meas tran m.vhold_settled when vhold_error=0.01 cross=last from=$&tenable to=$&tbias_end
let settle_ns = (m.vvar_settled - tenable)*1e9
let vhold_settle_ns = (m.vhold_settled - tenable)*1e9
let vvar_end_error_mv = m.vvar_end_error*1e3

* time C1 into 1 percent of the hold voltage after hold
let c1_error = abs(v(vc1) - v(vhold))
let hold_to = thold + 1u
meas tran m.c1_settled when c1_error=3m cross=last from=$&thold to=$&hold_to
let hold_settle_ns = (m.c1_settled - thold)*1e9

echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "vhold_v = $&op1.vhold_final"
echo "vvar_v = $&op1.vvar_final"
echo "vvar_headroom_mv = $&vvar_headroom_mv"
echo "vvar_filter_offset_mv = $&vvar_filter_offset_mv"
echo "boost_vsg_v = $&boost_vsg_v"
echo "bypass_vsg_v = $&bypass_vsg_v"
echo "settle_ns = $&settle_ns"
echo "vvar_end_error_mv = $&vvar_end_error_mv"
echo "vhold_settle_ns = $&vhold_settle_ns"
echo "hold_settle_ns = $&hold_settle_ns"
echo "bias_mw = $&bias_mw"

* fail the run if vvar is still off at the end of the bias state
if m.vvar_end_error ge 0.01
  echo "error: vvar is $&vvar_end_error_mv mV off its settled level at the end of the bias state"
end
.endc
.end
