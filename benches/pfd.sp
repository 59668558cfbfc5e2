* pfd bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param error_ns=0.2 period=12.5n

vsupply vdd 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}

* reference and feedback clocks through kit buffers, feedback late by error_ns
vref ref_source 0 pulse(0 {vdd} 2n 80p 80p {period/2-80p} {period})
vfb fb_source 0 pulse(0 {vdd} {2n+error_ns*1n} 80p 80p {period/2-80p} {period})
xref_buf ref ref_source vdd 0 sg13g2_buf_2
xfb_buf fb fb_source vdd 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb phase_ok vdd_pfd 0 pfd

* pump with its bias and filter as the load
xbias vdd 0 vdd 0 ibias_pump ibias_vco vhold vvar bias
xpump up upb dn dnb vdd 0 vhold ibias_pump vctrl vc1 vdd 0 pump
xfilter vctrl vc1 0 filter
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f
xwire_vctrl vctrl 0 cparasitic c=5f
rvco_load ibias_vco vdd 10k

* A 30 ps step limit moves the overlap by about 6 ps against 10 ps, at a third of the CPU time.
* The shunt of 1 TOhm on every node lets the operating point solve at ss between 0 and 32 C,
* where a flip-flop's internal node left the matrix singular; the edges move by under 0.01 ps.
* KLU is left out, because with the pump's start-up in place its operating point failed at typ
* in the bias block's VVAR filter, where the default solver converges.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpfd.up_q)=0 v(xpfd.down_q)=0 v(xpfd.up_qn)={vdd} v(xpfd.down_qn)={vdd}

.option method=trap rshunt=1e12
.control
tran 10p 51n 0 30p

* measure the third cycle, which starts at 27 ns; the first clears the operating point's state
let half = 0.5*v(vdd)
meas tran m.up_rise when v(up)=half rise=1 from=22.5n
meas tran m.up_fall when v(up)=half fall=1 from=22.5n
meas tran m.dn_rise when v(dn)=half rise=1 from=22.5n
meas tran m.dn_fall when v(dn)=half fall=1 from=22.5n
meas tran m.upb_fall when v(upb)=half fall=1 from=22.5n
meas tran m.dnb_fall when v(dnb)=half fall=1 from=22.5n
let up_width_ns = (m.up_fall - m.up_rise)*1e9
let dn_width_ns = (m.dn_fall - m.dn_rise)*1e9
let overlap_ns = (m.up_fall - m.dn_rise)*1e9
if m.dn_rise < m.up_rise
  let overlap_ns = (m.dn_fall - m.up_rise)*1e9
end
let skew_up_ps = (m.upb_fall - m.up_rise)*1e12
let skew_dn_ps = (m.dnb_fall - m.dn_rise)*1e12

* read phase_ok late in the fourth cycle
meas tran m.phase_ok_v find v(phase_ok) at=48.5n
meas tran m.vdd_now find v(vdd) at=48.5n
let phase_ok = m.phase_ok_v gt 0.5*m.vdd_now

* average the detector supply over the third cycle
let pfd_power = -v(vdd_pfd)*i(vsupply_pfd)
meas tran m.p_pfd avg pfd_power from=27n to=39.5n
let pfd_mw = m.p_pfd*1e3

echo "up_width_ns = $&up_width_ns"
echo "dn_width_ns = $&dn_width_ns"
echo "overlap_ns = $&overlap_ns"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "phase_ok = $&phase_ok"
echo "pfd_mw = $&pfd_mw"
rusage everything
.endc
.end
