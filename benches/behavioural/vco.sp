* behavioural vco
.global vctrl_sense bank_sense
.subckt vco outp outn classb_enable classc_enable ibias vdd vss
* 15 MHz a code from 2.64 GHz, 100 MHz/V about VHOLD
bfreq vss phase i=(time>0)*(2.64e9-15e6*v(bank_sense)+100e6*(v(vctrl_sense)-0.6))
cphase phase vss 1
rphase phase vss 1e12
bp outp vss v=0.6+0.4*sin(6.283185307179586*v(phase))
bn outn vss v=0.6-0.4*sin(6.283185307179586*v(phase))
.ends vco
