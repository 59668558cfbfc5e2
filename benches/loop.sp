* loop bench
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll.sp

.param code=16 vctrl_preset=0.6 ratio=14 ref_delay_ns=5 release_ns=30 stop_ns=300 step_ps=8
.param classc_on_ns=2 classb_off_ns=3.5 kick=0.01 tank_cm=0.55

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

* start-up sequence and release through kit buffers, as the control logic drives them
vbias bias_source 0 {vdd}
rbias bias_source bias_enable 1k
vclassb classb_source 0 pwl(0 {vdd} {classb_off_ns*1n} {vdd} {classb_off_ns*1n+100p} 0)
vclassc classc_source 0 pwl(0 0 {classc_on_ns*1n} 0 {classc_on_ns*1n+100p} {vdd})
vpump pump_source 0 pwl(0 0 {release_ns*1n} 0 {release_ns*1n+100p} {vdd})
vhold hold_source 0 0
rhold hold_source hold 1k
xclassb classb_enable classb_source vdd_bench 0 sg13g2_buf_1
xclassc classc_enable classc_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1

* loop under test
xpll ref clkout fb vctrl bank4 bank3 bank2 bank1 bank0 ratio3 ratio2 ratio1 ratio0
+ bias_enable 0 classb_enable classc_enable pump_enable hold phase_ok vdd 0 pll

* ADC clock input and its wire
xclkwire clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd 0 sg13g2_buf_8

* Preset the filter and kick the tank. Hold both buffer outputs low for the operating
* point, because a self-biased buffer at mid-rail leaves the TSPC stages half on.
.ic v(vctrl)={vctrl_preset} v(xpll.vc1)={vctrl_preset} v(xpll.outp)={tank_cm+kick} v(xpll.outn)={tank_cm-kick}
+ v(xpll.divclk)=0 v(clkout)=0

* Loosen reltol to 2e-3, which the loop absorbs as a small frequency offset and which
* saves about a third of the run. The 1 TOhm shunts give the transistors' internal noise
* nodes a DC path, without which the operating point finds a singular matrix.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.down_q)=0 v(xpll.xpfd.up_qn)={vdd} v(xpll.xpfd.down_qn)={vdd}

.option method=trap klu reltol=2e-3 rshunt=1e12
.tran {step_ps*1p} {stop_ns*1n} 0 {step_ps*1p}

.control
save time v(ref) v(fb) v(vctrl) v(phase_ok) i(vsupply)
run
write loop.raw time v(ref) v(fb) v(vctrl) v(phase_ok) i(vsupply)
rusage everything
.endc
.end
