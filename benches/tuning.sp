* tuning port bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vctrl_set=0.6 code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies
vsupply vdd 0 {vdd}

* probe on vctrl, with the filter sensed on its own
vprobe vctrl 0 dc {vctrl_set} ac 1
vsense_filter vctrl filter_out dc 0

* static controls through kit buffers
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbias_enable bias_enable high_source vdd 0 sg13g2_buf_1
xpump_enable pump_enable high_source vdd 0 sg13g2_buf_1
xclassc classc_enable high_source vdd 0 sg13g2_buf_1
xclassb classb_enable low_source vdd 0 sg13g2_buf_1
xhold hold low_source vdd 0 sg13g2_buf_1
xup up low_source vdd 0 sg13g2_buf_1
xdn dn low_source vdd 0 sg13g2_buf_1
xupb upb up vdd 0 sg13g2_inv_1
xdnb dnb dn vdd 0 sg13g2_inv_1
vbit4 in4 0 {bit4*vdd}
vbit3 in3 0 {bit3*vdd}
vbit2 in2 0 {bit2*vdd}
vbit1 in1 0 {bit1*vdd}
vbit0 in0 0 {bit0*vdd}
xdrive4 bank4 in4 vdd 0 sg13g2_buf_1
xdrive3 bank3 in3 vdd 0 sg13g2_buf_1
xdrive2 bank2 in2 vdd 0 sg13g2_buf_1
xdrive1 bank1 in1 vdd 0 sg13g2_buf_1
xdrive0 bank0 in0 vdd 0 sg13g2_buf_1

* bias, pump idle with hold off, and filter, as the loop wires them
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd 0 pump
xfilter filter_out vc1 0 filter
xwire_vctrl vctrl 0 cparasitic c=5f

* tank with the class-C core enabled, at rest
xcore outp outn classb_enable classc_enable ibias_vco vdd 0 vco
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil
xwirep outp 0 cparasitic c=8f
xwiren outn 0 cparasitic c=8f

.control
* The frequency follows the varactor's gate-to-channel voltage, so the transfer is that
* voltage over the probe. This small-signal view leaves out the tank's swing, which smears
* the gates' capacitance over each cycle.
ac dec 40 10k 30meg
let transfer = v(xvaractor.gatep)-v(vctrl)
let normal = transfer/transfer[0]

* fit (1 + jf/fz)/(1 + jf/fp) from 1 to 30 MHz, linear least squares in 1/fp and 1/fz
let f = real(frequency)
let band = f ge 1e6
let hr = real(normal)
let hi = imag(normal)
let ur = f*hi
let ui = -f*hr
let suu = mean(band*(ur*ur+ui*ui))
let svv = mean(band*f*f)
let suv = mean(band*ui*f)
let sur = mean(band*(ur*(hr-1)+ui*hi))
let svr = mean(band*f*hi)
let det = suu*svv-suv*suv
let inverse_pole = (sur*svv-suv*svr)/det
let inverse_zero = (suu*svr-suv*sur)/det
let tuning_pole_mhz = 1e-6/inverse_pole
let tuning_zero_mhz = 1e-6/inverse_zero

* fit error and the measured phase near the crossover
let fit_error = vecmax(band*abs(normal-(1+j(f*inverse_zero))/(1+j(f*inverse_pole))))
let crossover = (f ge 3e6) and (f le 4.5e6)
let phase_deg = mean(crossover*ph(normal))/mean(crossover)*180/pi
echo "tuning.fit_error = $&fit_error"
echo "tuning.phase_3to4p5mhz_deg = $&phase_deg"
echo "tuning_pole_mhz = $&tuning_pole_mhz"
echo "tuning_zero_mhz = $&tuning_zero_mhz"

* Read the drawn C2 at 500 MHz, where the filter's R and C1 branch adds under 1 fF, and
* add it to what the rest of vctrl presents from 4 to 20 MHz.
ac lin 1 500meg 500meg
let drawn_pf = imag(i(vsense_filter))/(2*pi*500e6)*1e12
set drawn = "$&drawn_pf"
ac lin 17 4meg 20meg
let omega = 2*pi*real(frequency)
let rest = imag(-i(vprobe)-i(vsense_filter))/omega
let vctrl_cap_loop_pf = mean(rest)*1e12+$drawn
echo "tuning.drawn_c2_pf = $drawn"
echo "vctrl_cap_loop_pf = $&vctrl_cap_loop_pf"
rusage everything
.endc
.end
