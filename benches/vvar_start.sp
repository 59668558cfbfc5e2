* vvar start bench, from the bias state through the class-B start to the search's first window
.include header.spice
.include cells.spice
.include stdcells.spice
.param code=16 tstep=16p
* The states are shortened. The held bypass returns VVAR to the replica on the replica's 10 uA and
* then with about 0.1 us, so 0.8 us leaves well under a millivolt, where the sequencer holds it
* 3 us. The bypass gate then rises through 1 MOhm and 1 pF and stays below 0.3 V for the 200 ns
* until the window, so VVAR stays on the replica and the window is read 10 ns after the port falls.
.param tclassb=0.2n tclassc=2n tclassboff=3.5n tbypass=800n twindow=810n
.csparam tbypass={tbypass} twindow={twindow} tstep={tstep}

* decode the code into bit levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies, the oscillator on its own source
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}

* bias block enabled, its bypass held until the search
* The port's dc value of 0 gives the first operating point, VVAR settled behind its filter. The
* transient starts from the pwl's level, the bypass held, as in the sequencer's bias state.
vbias_enable bias_source 0 {vdd}
xbias_enable bias_enable bias_source vdd 0 sg13g2_buf_1
vbypass bypass_source 0 dc 0 pwl(0 {vdd} {tbypass} {vdd} {tbypass+80p} 0)
xbypass_buf vvar_bypass bypass_source vdd 0 sg13g2_buf_1
xbias vdd 0 bias_enable vvar_bypass ibias_pump ibias_vco vhold vvar bias

* VCTRL tied to VHOLD, as the pump's hold switches tie it in the search
vcontrol vctrl vhold 0

* pump reference diode as the load of ibias_pump
xpump_reference ibias_pump ibias_pump vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* enables through kit buffers, 80 ps edges
vstartb inb 0 pwl(0 0 {tclassb} 0 {tclassb+80p} {vdd} {tclassboff} {vdd} {tclassboff+80p} 0)
vstartc inc 0 pwl(0 0 {tclassc} 0 {tclassc+80p} {vdd})
xdriveb classb_enable inb vdd 0 sg13g2_buf_1
xdrivec classc_enable inc vdd 0 sg13g2_buf_1

* bank bits held from time zero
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

* Seed the start with 0.1 pC across the tank at the class-B edge, since a symmetric tank would
* otherwise wait on numerical noise.
ikick outp outn pulse(0 1m {tclassb+100p} 20p 20p 60p 1)

.option method=trap klu reltol=3e-3
.control
* settled VVAR, with the bypass open and the core off
op
let vvar_settled = v(vvar)
echo "vvar_settled_v = $&vvar_settled"

* from the bias state through the start
save v(vvar) v(xbias.var_replica) v(xbias.bypass_gate) v(outp) v(outn)
tran $&tstep $&twindow 0 $&tstep
setplot tran1

* VVAR along the run, and the tank's amplitude when the port falls
foreach point 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7
  let at_time = $point*1e-6
  if at_time lt tbypass
    let m.vvar = 1e30
    meas tran m.vvar find v(vvar) at=$&at_time
    let departure = (m.vvar - op1.vvar_settled)*1e3
    echo "at $point us: vvar departs by $&departure mV"
  end
end
let vd = v(outp)-v(outn)
let from_time = tbypass - 5n
let m.high = 1e30
let m.low = 1e30
meas tran m.high max vd from=$&from_time to=$&tbypass
meas tran m.low min vd from=$&from_time to=$&tbypass
let amplitude = (m.high - m.low)/2
echo "vvar_start_amplitude_v = $&amplitude"

* departure from the settled level when the window opens
let m.window = 1e30
let m.replica = 1e30
let m.gate = 1e30
meas tran m.window find v(vvar) at=$&twindow
meas tran m.replica find v(xbias.var_replica) at=$&twindow
meas tran m.gate find v(xbias.bypass_gate) at=$&twindow
if abs(m.window) + abs(m.replica) + abs(m.gate) + abs(m.high) + abs(m.low) > 1e20
  echo "error: a measure of the vvar start run failed"
end
let vvar_search = (m.window - op1.vvar_settled)*1e3
let replica_search = (m.replica - op1.vvar_settled)*1e3
echo "vvar_search_mv = $&vvar_search"
echo "vvar_replica_mv = $&replica_search"
echo "vvar_bypass_gate_v = $&m.gate"
.endc
.end
