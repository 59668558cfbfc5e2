* hold voltage bench, the bias block's operating point as the oscillator deck wires it
.include header.spice
.include cells.spice
.include stdcells.spice

* supply
vsupply vdd 0 {vdd}

* bias block as the loop wires it, enabled, as in benches/vco.sp
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias

* pump reference diode as the load of ibias_pump, the core's reference diode as that of ibias_vco
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xcore_reference ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=10u l=0.5u

* varactor on vvar with its tank nodes at rest and VCTRL at vdd/2
vtank tank 0 {vdd/2}
vcontrol vctrl 0 {vdd/2}
xvaractor tank tank vctrl vvar 0 varactor

.option klu
.control
op
let vhold = v(vhold)
let vvar = v(vvar)
echo "vhold_v = $&vhold"
echo "vvar_v = $&vvar"
.endc
.end
