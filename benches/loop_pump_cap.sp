* vctrl pump side capacitance bench
.include header.spice
.include cells.spice
.include stdcells.spice

.param probe_mv=10 probe_mhz=200 settle_ns=10 cycles=2
.csparam probe_mv={probe_mv} probe_mhz={probe_mhz} settle_ns={settle_ns} cycles={cycles}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* probe: a small sine on VHOLD, as in the VCTRL deck
vprobe vctrl 0 sin({vdd/2} {probe_mv*1m} {probe_mhz*1meg})

* detector outputs idle, pump disabled and hold off, as in the VCTRL deck
vlow low_source 0 0
vhigh high_source 0 {vdd}
xup up low_source vdd_bench 0 sg13g2_buf_4
xupb upb high_source vdd_bench 0 sg13g2_buf_4
xdn dn low_source vdd_bench 0 sg13g2_buf_4
xdnb dnb high_source vdd_bench 0 sg13g2_buf_4
xbiasen bias_enable high_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable low_source vdd_bench 0 sg13g2_buf_1
xhold hold low_source vdd_bench 0 sg13g2_buf_1

* pump side of VCTRL: bias, pump, filter and the wire, without the oscillator
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd 0 pump
xfilter vctrl vc1 0 filter
xwvctrl vctrl 0 cparasitic c=5f
xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=10u l=0.5u
xvvar_filter vvar 0 cap_cmim w=25u l=25u

.option method=trap klu rshunt=1e12
.tran 8p {settle_ns*1n+cycles/(probe_mhz*1meg)} 0 8p

.control
run
* the quadrature part of the probe current, as in the VCTRL deck
let omega = 2*pi*probe_mhz*1e6
let start = settle_ns*1e-9
let stop = start+cycles/(probe_mhz*1e6)
let quadrature = -i(vprobe)*cos(omega*time)
meas tran charge integ quadrature from=$&start to=$&stop
let capacitance = 2*charge/((stop-start)*probe_mv*1e-3*omega)*1e12
echo "pump_side_cap_pf = $&capacitance"
rusage everything
.endc
.end
