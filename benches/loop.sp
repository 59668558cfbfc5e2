* loop bench
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll.sp

.param code=16 vctrl_preset=0.6 ratio=14 ref_delay_ns=5 release_ns=100 stop_ns=300 step_ps=8
.param classc_on_ns=10 classb_off_ns=30 kick=0.1

* decode the bank code and ratio
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param r3={floor(ratio/8)} r2={floor(ratio/4)-2*floor(ratio/8)} r1={floor(ratio/2)-2*floor(ratio/4)}
.param r0={ratio-2*floor(ratio/2)}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a kit buffer
vref ref_source 0 pulse(0 {vdd} {ref_delay_ns*1n} 60p 60p {6.25n-60p} 12.5n)
xrefbuf ref ref_source vdd_bench 0 sg13g2_buf_2

* static controls through kit buffers
vbank4 bank4_source 0 {b4*vdd}
vbank3 bank3_source 0 {b3*vdd}
vbank2 bank2_source 0 {b2*vdd}
vbank1 bank1_source 0 {b1*vdd}
vbank0 bank0_source 0 {b0*vdd}
xbank4 bank4 bank4_source vdd_bench 0 sg13g2_buf_1
xbank3 bank3 bank3_source vdd_bench 0 sg13g2_buf_1
xbank2 bank2 bank2_source vdd_bench 0 sg13g2_buf_1
xbank1 bank1 bank1_source vdd_bench 0 sg13g2_buf_1
xbank0 bank0 bank0_source vdd_bench 0 sg13g2_buf_1
vratio3 ratio3_source 0 {r3*vdd}
vratio2 ratio2_source 0 {r2*vdd}
vratio1 ratio1_source 0 {r1*vdd}
vratio0 ratio0_source 0 {r0*vdd}
xratio3 ratio3 ratio3_source vdd_bench 0 sg13g2_buf_1
xratio2 ratio2 ratio2_source vdd_bench 0 sg13g2_buf_1
xratio1 ratio1 ratio1_source vdd_bench 0 sg13g2_buf_1
xratio0 ratio0 ratio0_source vdd_bench 0 sg13g2_buf_1

* start-up sequence and release, as the control logic drives them
vbias bias_source 0 {vdd}
vclassb classb_source 0 pwl(0 {vdd} {classb_off_ns*1n} {vdd} {classb_off_ns*1n+100p} 0)
vclassc classc_source 0 pwl(0 0 {classc_on_ns*1n} 0 {classc_on_ns*1n+100p} {vdd})
vpump pump_source 0 pwl(0 0 {release_ns*1n} 0 {release_ns*1n+100p} {vdd})
vhold hold_source 0 0
xbiasen bias_enable bias_source vdd_bench 0 sg13g2_buf_1
xclassb classb_enable classb_source vdd_bench 0 sg13g2_buf_1
xclassc classc_enable classc_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1
xhold hold hold_source vdd_bench 0 sg13g2_buf_1

* loop under test
xpll ref clkout fb vctrl bank4 bank3 bank2 bank1 bank0 ratio3 ratio2 ratio1 ratio0
+ bias_enable classb_enable classc_enable pump_enable hold phase_ok vdd 0 pll

* ADC clock input and its wire
xclkwire clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd 0 sg13g2_buf_8

* preset filter and a small kick on the tank
.ic v(vctrl)={vctrl_preset} v(xpll.vc1)={vctrl_preset} v(xpll.outp)={vdd/2+kick} v(xpll.outn)={vdd/2-kick}

.option method=trap
.tran {step_ps*1p} {stop_ns*1n} 0 {step_ps*1p}

.control
save time v(ref) v(fb) v(vctrl) v(phase_ok) i(vsupply)
run
write loop.raw time v(ref) v(fb) v(vctrl) v(phase_ok) i(vsupply)
rusage everything
.endc
.end
