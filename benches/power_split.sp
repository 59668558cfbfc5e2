* power split bench
.include header.spice
.include cells.spice
.include stdcells.spice

.param code=18 vctrl_preset=0.605 vc1_preset=0.605 ratio=14 stop_ns=40 step_max_ps=8
.param classc_on_ns=2 classb_off_ns=3.5 kick=0.01 tank_cm=0.55 ref_start=2n ref_period=12.5n edge=60p

* decode the bank code and ratio
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param r3={floor(ratio/8)} r2={floor(ratio/4)-2*floor(ratio/8)} r1={floor(ratio/2)-2*floor(ratio/4)}
.param r0={ratio-2*floor(ratio/2)}

* one supply source a block
vbias_supply vdd_bias 0 {vdd}
vpfd_supply vdd_pfd 0 {vdd}
vpump_supply vdd_pump 0 {vdd}
vvco_supply vdd_vco 0 {vdd}
vbank_supply vdd_bank 0 {vdd}
vbufout_supply vdd_bufout 0 {vdd}
vbufdiv_supply vdd_bufdiv 0 {vdd}
vdivider_supply vdd_divider 0 {vdd}
vload_supply vdd_load 0 {vdd}
vbench vdd_bench 0 {vdd}

* Drive both detector inputs from one reference source through two kit buffers, so the
* detector and pump see the locked loop's zero phase error from the first edge on. The
* divider runs on into its own wire load.
vref ref_source 0 pulse(0 {vdd} {ref_start} {edge} {edge} {ref_period/2-edge} {ref_period})
xrefbuf ref ref_source vdd_bench 0 sg13g2_buf_2
xfbbuf fb_detector ref_source vdd_bench 0 sg13g2_buf_2

* static controls through a source resistance, as tie cells would hold them
vbank4 bank4_source 0 {b4*vdd}
vbank3 bank3_source 0 {b3*vdd}
vbank2 bank2_source 0 {b2*vdd}
vbank1 bank1_source 0 {b1*vdd}
vbank0 bank0_source 0 {b0*vdd}
rbank4 bank4_source bank4 1k
rbank3 bank3_source bank3 1k
rbank2 bank2_source bank2 1k
rbank1 bank1_source bank1 1k
rbank0 bank0_source bank0 1k
vratio3 ratio3_source 0 {r3*vdd}
vratio2 ratio2_source 0 {r2*vdd}
vratio1 ratio1_source 0 {r1*vdd}
vratio0 ratio0_source 0 {r0*vdd}
rratio3 ratio3_source ratio3 1k
rratio2 ratio2_source ratio2 1k
rratio1 ratio1_source ratio1 1k
rratio0 ratio0_source ratio0 1k
vbiasen bias_source 0 {vdd}
rbiasen bias_source bias_enable 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* start-up and pump enable through kit buffers, as the control logic drives them
vclassb classb_source 0 pwl(0 {vdd} {classb_off_ns*1n} {vdd} {classb_off_ns*1n+100p} 0)
vclassc classc_source 0 pwl(0 0 {classc_on_ns*1n} 0 {classc_on_ns*1n+100p} {vdd})
vpumpen pump_source 0 {vdd}
xclassb classb_enable classb_source vdd_bench 0 sg13g2_buf_1
xclassc classc_enable classc_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1

* the pll's blocks, each on its own supply
xbias vdd_bias 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpfd ref fb_detector up upb dn dnb phase_ok vdd_pfd 0 pfd
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd_pump 0 pump
xfilter vctrl vc1 0 filter
xvco outp outn classb_enable classc_enable ibias_vco vdd_vco 0 vco
xvaractor outp outn vctrl vvar 0 varactor
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd_bank 0 bank
xcoil outp outn 0 coil
xbufout outp outn clkout vdd_bufout 0 buffer
xbufdiv outp outn divclk vdd_bufdiv 0 buffer
xdivider divclk ratio3 ratio2 ratio1 ratio0 fb vdd_divider 0 divider

* wire loads of the pll
xwoutp outp 0 cparasitic c=8f
xwoutn outn 0 cparasitic c=8f
xwvctrl vctrl 0 cparasitic c=5f
xwdivclk divclk 0 cparasitic c=4f
xwfb fb 0 cparasitic c=6f
xwref ref 0 cparasitic c=6f
xwup up 0 cparasitic c=3f
xwupb upb 0 cparasitic c=3f
xwdn dn 0 cparasitic c=3f
xwdnb dnb 0 cparasitic c=3f

* ADC clock input and its wire, as in the loop bench
xclkwire clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd_load 0 sg13g2_buf_8

* Preset the filter and kick the tank, as the loop bench does
.ic v(vctrl)={vctrl_preset} v(vc1)={vc1_preset} v(outp)={tank_cm+kick} v(outn)={tank_cm-kick}
+ v(divclk)=0 v(clkout)=0

* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap klu reltol=1e-3 rshunt=1e10 gmin=1e-10
.tran {step_max_ps*1p} {stop_ns*1n} 0 {step_max_ps*1p}

.control
save time v(ref) v(fb) v(vctrl) v(outp) v(outn) i(vbias_supply) i(vpfd_supply) i(vpump_supply) i(vvco_supply) i(vbank_supply) i(vbufout_supply) i(vbufdiv_supply) i(vdivider_supply) i(vload_supply)

* Keep the fallback transient of the operating point short, as the loop bench does.
optran 1 1 1 10p 2n 0
run
write power.raw time v(ref) v(fb) v(vctrl) v(outp) v(outn) i(vbias_supply) i(vpfd_supply) i(vpump_supply) i(vvco_supply) i(vbank_supply) i(vbufout_supply) i(vbufdiv_supply) i(vdivider_supply) i(vload_supply)
rusage everything
.endc
.end
