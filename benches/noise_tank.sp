* tank admittance bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=16 vctrl_set=0.6 freq_ghz=2.40 vcm=0.6
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.csparam f0={freq_ghz*1e9}

* supplies and bias block
vsupply vdd 0 {vdd}
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4
rvco_load ibias_vco vdd 10k
vcontrol vctrl 0 {vctrl_set}

* bank bits
vbit4 in4 0 {bit4*vdd}
vbit3 in3 0 {bit3*vdd}
vbit2 in2 0 {bit2*vdd}
vbit1 in1 0 {bit1*vdd}
vbit0 in0 0 {bit0*vdd}
xdrive4 bank4 in4 vdd 0 sg13g2_buf_1
xdrive3 bank3 in3 vdd 0 sg13g2_buf_1
xdrive2 bank2 in2 vdd 0 sg13g2_buf_1
xdrive1 bank1 in1 vdd 0 sg13g2_buf_1
xdrive0 bank0 in0 vdd 0 sg13g2_buf_1

* tank without the core, at the core's common mode through 1 GOhm
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil
xbufout outp outn clkout vdd 0 buffer
xwireclk clkout 0 cparasitic c=300f
xadc adcclk clkout vdd 0 sg13g2_buf_8
xbufdiv outp outn divclk vdd 0 buffer
xdivin divin divclk vdd 0 sg13g2_buf_2
xwirep outp 0 cparasitic c=8f
xwiren outn 0 cparasitic c=8f
xwirevctrl vctrl 0 cparasitic c=5f
vcommon common 0 {vcm}
rcommon_p outp common 1g
rcommon_n outn common 1g

* differential test current
itest outn outp dc 0 ac 1

.control
* Im Y = w C - 1/(w L) on either side of f0 gives C and L, and Re Y at f0 the loss.
let f1 = f0*0.99
let f2 = f0*1.01
ac lin 3 $&f1 $&f2
let y = 1/(v(outp)-v(outn))
let omega = 2*pi*real(frequency)
let susceptance = imag(y)
let cap = (susceptance[2]*omega[2]-susceptance[0]*omega[0])/(omega[2]*omega[2]-omega[0]*omega[0])
let inverse_l = omega[0]*omega[0]*cap-susceptance[0]*omega[0]
let inductance = 1/inverse_l
let conductance = real(y[1])
echo "tank.conductance_s = $&conductance"
echo "tank.capacitance_f = $&cap"
echo "tank.inductance_h = $&inductance"
.endc
.end
