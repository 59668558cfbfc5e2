* pfd input load bench: the charge that each clock input draws on its rising edge
.include header.spice
.include cells.spice
.include stdcells.spice
.param period=12.5n edge=80p
.csparam vdd_v={vdd}

vsupply vdd 0 {vdd}

* REF and FB straight from ideal sources, FB 0.2 ns late, so each input's own charge is read on
* its source's current with no buffer in the way
vref ref 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
vfb fb 0 pulse(0 {vdd} 2.2n {edge} {edge} {period/2-edge} {period})

xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd

* the pump's switch gates as the load of the drivers
xpump_load_up up 0 cparasitic c=20f
xpump_load_upb upb 0 cparasitic c=20f
xpump_load_dn dn 0 cparasitic c=20f
xpump_load_dnb dnb 0 cparasitic c=20f

* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap rshunt=1e12
.control
tran 5p 27n 0 10p
* the second cycle's rising edges, from the edge's start to 0.5 ns after it
let ref_charge = -integ(i(vref))
let fb_charge = -integ(i(vfb))
meas tran m.ref_start find ref_charge at=14.5n
meas tran m.ref_stop find ref_charge at=15.08n
meas tran m.fb_start find fb_charge at=14.7n
meas tran m.fb_stop find fb_charge at=15.28n
let ref_load_ff = (m.ref_stop - m.ref_start)/vdd_v*1e15
let fb_load_ff = (m.fb_stop - m.fb_start)/vdd_v*1e15
echo "ref_load_ff = $&ref_load_ff"
echo "fb_load_ff = $&fb_load_ff"
.endc
.end
