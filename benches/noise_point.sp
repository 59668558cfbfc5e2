* oscillator noise at one point of the cycle
.include header.spice
.include cells.spice
.include stdcells.spice
* The sign-off header may select KLU, which has no noise analysis.
.option sparse
.param code=16 vctrl_set=0.6 vtankp=0.6 vtankn=0.6 gate=0
.csparam gate={gate}
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies, the oscillator on its own source
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias block as the loop wires it
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* control voltage, also the analysis' input source
vcontrol vctrl 0 dc {vctrl_set} ac 1

* class-C core on, class-B start off
vstartb inb 0 0
vstartc inc 0 {vdd}
xdriveb classb_enable inb vdd 0 sg13g2_buf_1
xdrivec classc_enable inc vdd 0 sg13g2_buf_1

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

* tank and core
xcore outp outn classb_enable classc_enable ibias_vco vddcore 0 vco
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil

* output and divider buffers with their loads
xbufout outp outn clkout vdd 0 buffer
xwireclk clkout 0 cparasitic c=300f
xadc adcclk clkout vdd 0 sg13g2_buf_8
xbufdiv outp outn divclk vdd 0 buffer
xdivin divin divclk vdd 0 sg13g2_buf_2

* tank and control wires
xwirep outp 0 cparasitic c=8f
xwiren outn 0 cparasitic c=8f
xwirevctrl vctrl 0 cparasitic c=5f

* tank held at the point's voltages
* The output is the differential short-circuit current into the tank, half the difference of
* the two holding currents, in A as V.
vtank_p outp 0 {vtankp}
vtank_n outn 0 {vtankn}
hsense_p sense_mid 0 vtank_p 0.5
hsense_n sense sense_mid vtank_n -0.5

* common mode of the varactor gates against VCTRL, in V
egate_p gate_mid 0 xvaractor.gatep vctrl 0.5
egate_n gate_cm gate_mid xvaractor.gaten vctrl 0.5

* Every other moving node is held at its voltage for the operating point alone, through an
* inductor that leaves it free at every analysis frequency.
.include holds.spice

.control
* densities are written from the first plot of each analysis, the second holds the totals
noise v(sense) vcontrol dec 10 1k 20g 1
setplot noise1
write noise.raw all
if gate > 0
  noise v(gate_cm) vcontrol dec 10 1k 1g 1
  setplot noise3
  write gate.raw all
end
.endc
.end
