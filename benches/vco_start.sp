* vco start bench, from rest through the class-B start
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=16 vctrl_set=0.6
* Four nanoseconds after settling hold nine or more cycles; against 5.5 ns more at the end the
* frequency reads about 0.3 MHz low, as the amplitude is still falling, at 80% of the CPU time.
.param tclassb=0.2n tclassc=2n tclassboff=3.5n tsettle=5.5n tstop=9.5n
.csparam tclassboff={tclassboff} tsettle={tsettle} tstop={tstop}

* decode the code into bit levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies, the oscillator on its own source
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias block as the loop wires it, enabled from time zero
* The operating point is solved with the block enabled, because vvar needs 0.1 to 0.3 us to
* settle after an enable and would lengthen every run.
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias

* control voltage
vcontrol vctrl 0 {vctrl_set}

* pump reference diode as the load of ibias_pump
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* enables through kit buffers, 80 ps edges
vstartb inb 0 pwl(0 0 {tclassb} 0 {tclassb+80p} {vdd} {tclassboff} {vdd} {tclassboff+80p} 0)
vstartc inc 0 pwl(0 0 {tclassc} 0 {tclassc+80p} {vdd})
xdriveb classb_enable inb vdd 0 sg13g2_buf_1
xdrivec classc_enable inc vdd 0 sg13g2_buf_1

* Hold the bank bits from time zero, because a bit that switches during the run leaves
* its bank nodes settling through the bias resistors for tens of nanoseconds.
vbit4 in4 0 pwl(0 {bit4*vdd} 1 {bit4*vdd})
vbit3 in3 0 pwl(0 {bit3*vdd} 1 {bit3*vdd})
vbit2 in2 0 pwl(0 {bit2*vdd} 1 {bit2*vdd})
vbit1 in1 0 pwl(0 {bit1*vdd} 1 {bit1*vdd})
vbit0 in0 0 pwl(0 {bit0*vdd} 1 {bit0*vdd})
xdrive4 bank4 in4 vdd 0 sg13g2_buf_1
xdrive3 bank3 in3 vdd 0 sg13g2_buf_1
xdrive2 bank2 in2 vdd 0 sg13g2_buf_1
xdrive1 bank1 in1 vdd 0 sg13g2_buf_1
xdrive0 bank0 in0 vdd 0 sg13g2_buf_1

* tank and core
xcore outp outn classb_enable classc_enable ibias_vco vddcore 0 vco
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil

* output and divider buffers with their loads
xbufout outp outn clkout vdd 0 buffer
xwireclk clkout 0 cparasitic c=300f
xadc adcclk clkout vdd 0 sg13g2_buf_8
xbufdiv outp outn divclk vdd 0 buffer
xdivin divin divclk vdd 0 sg13g2_buf_2

* tank and control wires
xwirep outp 0 cparasitic c=8f
xwiren outn 0 cparasitic c=8f
xwirevctrl vctrl 0 cparasitic c=5f

* Kick the tank so the start does not wait on numerical noise. The 20 mV across the coil
* holds about 6 mA in it at the operating point, which rings up to 0.2 V.
.ic v(outp)=0.56 v(outn)=0.54

* Loosen reltol to 3e-3, which moves the frequency by under 0.5 MHz and saves a third of the run.
.option method=trap klu reltol=3e-3
.control
tran 8p $&tstop 0 8p

* bias levels at the end of the run
let vvar_end = v(vvar)[length(time)-1]
let vhold_end = v(vhold)[length(time)-1]
echo "bias.vvar_v = $&vvar_end"
echo "bias.vhold_v = $&vhold_end"

* resample on an even 8 ps grid, so that means are time averages
let vd = v(outp)-v(outn)
let icore = -i(vcore)
linearize vd icore
let settled = time ge tsettle

* amplitude with both pairs on, just before the class-B pair is released
let before = (time ge tclassboff-1e-9) and (time le tclassboff)
let amplitude_classb = (vecmax(vd*before-10*(1-before))-vecmin(vd*before+10*(1-before)))/2
echo "amplitude_classb_v = $&amplitude_classb"

* amplitude after settling
let amplitude = (vecmax(vd*settled-10*(1-settled))-vecmin(vd*settled+10*(1-settled)))/2
echo "amplitude_v = $&amplitude"

* rising zero crossings of the difference after settling, interpolated
let last = length(time)-1
let t0 = time[0,last-1]
let t1 = time[1,last]
let v0 = vd[0,last-1]
let v1 = vd[1,last]
* Drop the last resampled point past tstop. When tstop is not a whole number of 8 ps steps,
* linearize adds one point beyond it with an extrapolated value, which can read as a crossing.
let rising = (v0 lt 0) and (v1 ge 0) and (t0 ge tsettle) and (t1 le tstop)
let crossing = t0-v0*(t1-t0)/(v1-v0+1e-12*(1-rising))
let count = mean(rising)*length(rising)
let tfirst = vecmin(crossing*rising+(1-rising))
let tlast = vecmax(crossing*rising)

* frequency and supply over whole cycles, reported only with seven or more of them
if count ge 8
  let freq = (count-1)/(tlast-tfirst)/1e9
  let window = (time ge tfirst) and (time le tlast)
  let supply = mean(icore*window)/mean(window)*1e3
  echo "freq_ghz = $&freq"
  echo "supply_ma = $&supply"
end
.endc
.end
