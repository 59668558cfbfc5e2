* pfd window bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param start_ns=-1.5 step_ps=20 cycles=76 period=12.5n
.param tstep=10p tmax=30p tstop={2n+(cycles+0.5)*period}

vsupply vdd 0 {vdd}

* FB runs slow by step_ps a cycle, so its error steps from start_ns by that much each cycle
vref ref_source 0 pulse(0 {vdd} 2n 80p 80p {period/2-80p} {period})
vfb fb_source 0 pulse(0 {vdd} {2n+start_ns*1n} 80p 80p {period/2-80p} {period+step_ps*1p})
xref_buf ref ref_source vdd 0 sg13g2_buf_2
xfb_buf fb fb_source vdd 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd

* the pump's own input gates as the load, enabled
xup_load up_gated_b up vdd vdd 0 sg13g2_nand2_2
xdn_load dn_gated_b dn vdd vdd 0 sg13g2_nand2_1
xupb_load up_dummy_b upb 0 vdd 0 sg13g2_nor2_2
xdnb_load dn_dummy_b dnb 0 vdd 0 sg13g2_nor2_1
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f

* The shunt lets the operating point solve at ss between 0 and 32 C, as in pfd.sp.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap klu rshunt=1e12
.tran {tstep} {tstop} 0 {tmax}
.control
run
set filetype=binary
write window.raw v(ref) v(fb) v(phase_ok) v(vdd)
rusage everything
.endc
.end
