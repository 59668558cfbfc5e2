* oscillator impulse sensitivity bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=16 vctrl_set=0.6 freq_ghz=2.40
.param charge_fc=20 phases=8 cycles=6 tsettle=6n kick_v=0.35
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* kick timing
* Each kick lands a whole number of cycles and one phase step after the one before, so a train
* steps once through the cycle. The trains follow each other: positive differential kicks,
* negative ones at the same phases, then common-mode kicks at every second phase.
.param period={1e-9/freq_ghz}
.param spacing={(cycles+1/phases)*period} common_spacing={(cycles+2/phases)*period}
.param kick_rise=1p kick_width=2p
.param kick_current={charge_fc*1e-15/(kick_width+kick_rise)}
.param first_kick={tsettle+2*period}
.param negative_start={first_kick+phases*spacing}
.param common_start={negative_start+phases*spacing}
.param tstop={common_start+phases/2*common_spacing}
* Save from four cycles before tsettle, so that the bench can take one cycle's node voltages
* with two rising crossings before it.
.csparam tstep={period/200} tstop={tstop} tsave={tsettle-4*period}

* supplies, the oscillator on its own source
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias block as the loop wires it, enabled from time zero
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias

* control voltage
vcontrol vctrl 0 {vctrl_set}

* pump reference diode as the load of ibias_pump
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* enables through kit buffers, 80 ps edges
* Both pairs are on for the operating point and the class-B pair is released at once, so that
* the run starts near its steady oscillation, as in vco.sp.
vstartb inb 0 pwl(0 {vdd} 1p {vdd} 81p 0)
vstartc inc 0 {vdd}
xdriveb classb_enable inb vdd 0 sg13g2_buf_1
xdrivec classc_enable inc vdd 0 sg13g2_buf_1

* bank bits held from time zero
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

* charge kicks
* A current from outn to outp moves charge_fc from one tank node to the other.
ikick_positive outn outp pulse(0 {kick_current} {first_kick} {kick_rise} {kick_rise} {kick_width} {spacing} {phases})
ikick_negative outp outn pulse(0 {kick_current} {negative_start} {kick_rise} {kick_rise} {kick_width} {spacing} {phases})
ikick_common_p 0 outp pulse(0 {kick_current} {common_start} {kick_rise} {kick_rise} {kick_width} {common_spacing} {phases/2})
ikick_common_n 0 outn pulse(0 {kick_current} {common_start} {kick_rise} {kick_rise} {kick_width} {common_spacing} {phases/2})

* tank kicked to about its steady amplitude, as in vco.sp
ikick_start outn outp pulse(0 {0.97*kick_v*(1.85p+0.65p*code/31)/40p} 0 1p 1p 39p 1)

.option method=trap klu

* the tank and the nodes that the noise points hold, from the bench
.include nodes.spice

.control
tran $&tstep $&tstop $&tsave $&tstep
write isf.raw
.endc
.end
