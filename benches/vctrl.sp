* vctrl node capacitance bench
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll.sp

.param code=16 ratio=14 probe_mv=10 probe_mhz=200 settle_ns=15 cycles=4 kick=0.01
.param classc_on_ns=2 classb_off_ns=3.5 tank_cm=0.55
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param r3={floor(ratio/8)} r2={floor(ratio/4)-2*floor(ratio/8)} r1={floor(ratio/2)-2*floor(ratio/4)}
.param r0={ratio-2*floor(ratio/2)}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* probe: a small sine on VHOLD
vprobe vctrl 0 sin({vdd/2} {probe_mv*1m} {probe_mhz*1meg})

* controls through kit buffers; reference held low, pump disabled
vref ref_source 0 0
xrefbuf ref ref_source vdd_bench 0 sg13g2_buf_2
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
vbias bias_source 0 {vdd}
vclassb classb_source 0 pwl(0 {vdd} {classb_off_ns*1n} {vdd} {classb_off_ns*1n+100p} 0)
vclassc classc_source 0 pwl(0 0 {classc_on_ns*1n} 0 {classc_on_ns*1n+100p} {vdd})
vpump pump_source 0 0
vhold hold_source 0 0
xbiasen bias_enable bias_source vdd_bench 0 sg13g2_buf_1
xclassb classb_enable classb_source vdd_bench 0 sg13g2_buf_1
xclassc classc_enable classc_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1
xhold hold hold_source vdd_bench 0 sg13g2_buf_1

* loop with its output load
xpll ref clkout fb vctrl bank4 bank3 bank2 bank1 bank0 ratio3 ratio2 ratio1 ratio0
+ bias_enable 0 classb_enable classc_enable pump_enable hold phase_ok vdd 0 pll
xclkwire clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd 0 sg13g2_buf_8

* Hold both buffer outputs low for the operating point, as in the loop bench.
.ic v(xpll.outp)={tank_cm+kick} v(xpll.outn)={tank_cm-kick} v(xpll.divclk)=0 v(clkout)=0
* The 1 TOhm shunts give the transistors' internal noise nodes a DC path, as in the loop bench.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.down_q)=0 v(xpll.xpfd.up_qn)={vdd} v(xpll.xpfd.down_qn)={vdd}

.option method=trap klu rshunt=1e12
.tran 8p {settle_ns*1n+cycles/(probe_mhz*1meg)} 0 8p

.csparam probe_mv={probe_mv} probe_mhz={probe_mhz} settle_ns={settle_ns} cycles={cycles}

.control
* Let a short pseudo-transient find the operating point where gmin and source stepping fail
* (slow corner); VCTRL is held by the probe, so nothing drifts.
optran 1 1 1 10p 10n 0
run
* Take the part of the probe current in quadrature with the probe voltage: the filter
* resistor's branch is in phase at this frequency, the capacitance is not.
let omega = 2*pi*probe_mhz*1e6
let start = settle_ns*1e-9
let stop = start+cycles/(probe_mhz*1e6)
let quadrature = -i(vprobe)*cos(omega*time)
meas tran charge integ quadrature from=$&start to=$&stop
let capacitance = 2*charge/((stop-start)*probe_mv*1e-3*omega)*1e12
meas tran tank_max max v(xpll.outp) from=$&start to=$&stop
echo "vctrl_cap_pf = $&capacitance"
echo "tank_peak_v = $&tank_max"
.endc
.end
