* pll
.subckt pll ref clkout fb vctrl bank4 bank3 bank2 bank1 bank0 ratio3 ratio2 ratio1 ratio0
+ bias_enable vvar_bypass classb_enable classc_enable pump_enable hold phase_ok vdd vss

* bias
xbias vdd vss bias_enable vvar_bypass ibias_pump ibias_vco vhold vvar bias

* detector and pump
xpfd ref fb up upb dn dnb phase_ok vdd vss pfd
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd vss pump
xfilter vctrl vc1 vss filter

* oscillator and tank
xvco outp outn classb_enable classc_enable ibias_vco vdd vss vco
xvaractor outp outn vctrl vvar vss varactor
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd vss bank
xcoil outp outn vss coil

* output and divider buffers
xbufout outp outn clkout vdd vss buffer
xbufdiv outp outn divclk vdd vss buffer
xdivider divclk ratio3 ratio2 ratio1 ratio0 fb vdd vss divider

* wire loads
xwoutp outp vss cparasitic c=8f
xwoutn outn vss cparasitic c=8f
xwvctrl vctrl vss cparasitic c=5f
xwdivclk divclk vss cparasitic c=4f
xwfb fb vss cparasitic c=6f
* REF's wire to the detector carries the same load as FB's, so that both detector inputs see
* the same edge. With FB loaded and REF not, the loop settled 10 ps early at slow.
xwref ref vss cparasitic c=6f
xwup up vss cparasitic c=3f
xwupb upb vss cparasitic c=3f
xwdn dn vss cparasitic c=3f
xwdnb dnb vss cparasitic c=3f
.ends pll
