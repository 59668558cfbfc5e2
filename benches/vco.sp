* vco bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=16 vctrl_set=0.6
.param tclassb=0.2n tclassc=2n tclassboff=3.5n tsettle=6.5n tstop=11.5n

* decode the code into bit levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies, the oscillator on its own source
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias stimulus
ireference ibias 0 50u
vhold vhold 0 {vdd/2}
vcontrol vctrl 0 {vctrl_set}

* varactor gate bias from a replica unit at 1 uA
ireplica vdd vvar 1u
xreplica vvar vvar vhold 0 sg13_lv_nmos w=2u l=0.25u rfmode=1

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
xcore outp outn classb_enable classc_enable ibias vddcore 0 vco
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil

* two buffer inputs on each side until the buffer exists
xloadp outp 0 cparasitic c=50f
xloadn outn 0 cparasitic c=50f

* kick the tank so the start does not wait on numerical noise
.ic v(outp)=0.7 v(outn)=0.5

* Loosen reltol to 3e-3, which moves the frequency by under 0.5 MHz and saves a third of the run.
.option method=trap reltol=3e-3
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
* The window times below follow tclassboff, tsettle and tstop on the .param line.
tran 8p 11.5n 0 8p
let vd = v(outp)-v(outn)

* amplitude with both pairs on, just before the class-B pair is released
meas tran classbmax max vd from=2.5n to=3.5n
meas tran classbmin min vd from=2.5n to=3.5n
let amplitude_classb = (classbmax-classbmin)/2

* ten cycles after settling
let tfirst = -1
let tlast = -1
meas tran tfirst when vd=0 rise=1 from=6.5n
meas tran tlast when vd=0 rise=11 from=6.5n
meas tran vmax max vd from=6.5n to=11.5n
meas tran vmin min vd from=6.5n to=11.5n
let amplitude = (vmax-vmin)/2
echo "amplitude_classb_v = $&amplitude_classb"
echo "amplitude_v = $&amplitude"
if tlast > tfirst
  if tfirst > 0
    let freq = 10/(tlast-tfirst)/1e9
    meas tran icore avg i(vcore) from=$&tfirst to=$&tlast
    let supply = -icore*1e3
    echo "freq_ghz = $&freq"
    echo "supply_ma = $&supply"
  end
end
.endc
.end
