* loop settling bench
.include header.spice
.include cells.spice
.include stdcells.spice
.include fitted.spice
.include fitted_oscillator.sp

.param vctrl_preset=0.6 vc1_preset=0.6 load_pf=0.6
.param pole_mhz=1000 zero_mhz=1000 settle_ns=1000 cycles=40 max_step_ps=1000

* Reference edges from 2 ns on. The first one meets no FB edge and clears whatever state
* the detector's operating point left. The second pair runs with the pump still off, and the
* pump is released before the third reference edge, the first one that counts.
.param ref_start=2n ref_period=12.5n
.param fb_start={ref_start+0.75*ref_period} release={ref_start+1.5*ref_period}
.param first_compared={ref_start+2*ref_period}
.param stop={first_compared+settle_ns*1n+(cycles+1)*ref_period}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a kit buffer
vref ref_source 0 pulse(0 {vdd} {ref_start} 60p 60p {ref_period/2-60p} {ref_period})
xrefbuf ref ref_source vdd_bench 0 sg13g2_buf_2

* enables through kit buffers
vbias bias_source 0 {vdd}
xbiasen bias_enable bias_source vdd_bench 0 sg13g2_buf_1
vpump pump_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1
vhold hold_source 0 0
xhold hold hold_source vdd_bench 0 sg13g2_buf_1

* transistor blocks
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd 0 pump
xfilter vctrl vc1 0 filter

* oscillator reference diode and varactor bias filter as the oscillator loads the bias block
xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=10u l=0.5u
xvvar_filter vvar 0 cap_cmim w=25u l=25u

* behavioural oscillator and divider, fitted at this corner
xoscillator vctrl fb vdd 0 fitted_oscillator fb_start={fb_start}
+ load={load_pf*1p} pole_hz={pole_mhz*1meg} zero_hz={zero_mhz*1meg}

* wire loads as in the loop
xwvctrl vctrl 0 cparasitic c=5f
xwfb fb 0 cparasitic c=6f
xwref ref 0 cparasitic c=6f
xwup up 0 cparasitic c=3f
xwupb upb 0 cparasitic c=3f
xwdn dn 0 cparasitic c=3f
xwdnb dnb 0 cparasitic c=3f

.ic v(vctrl)={vctrl_preset} v(vc1)={vc1_preset}

* Picosecond figures come from this run. At reltol 1e-3 the pump's net charge carried errors of
* several femtocoulombs a cycle: the tail stood still at slow for ten to twenty cycles at a time,
* 3 ps from where it settled, and the settling time read 875 ns against 650 ns at 1e-4. At 5e-4
* the stalls are shorter: overshoot 11.1% against 11.4%, settling 588 ns against 650 ns and final
* phase -2.9 ps against -2.8 ps at 1e-4, and an 800 ns run takes the CPU of a 1 us run at 1e-3.
* Setting trtol or abstol changed nothing, and method=gear and chgtol=1e-16 cost 1.4 and 2.4 times
* as much. The time step follows the detector and pump, up to max_step_ps between edges. The
* 1 TOhm shunts give the transistors' internal noise nodes a DC path, as in the loop bench.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap klu reltol=5e-4 rshunt=1e12
.tran {max_step_ps*1p} {stop} 0 {max_step_ps*1p}

.control
save time v(ref_source) v(ref) v(xoscillator.raw_source) v(fb) v(vctrl) v(vc1) v(phase_ok) i(vsupply)
run
write settle.raw time v(ref_source) v(ref) v(xoscillator.raw_source) v(fb) v(vctrl) v(vc1) v(phase_ok) i(vsupply)
rusage everything
.endc
.end
