* power-up bench
.include header.spice
.include cells.spice
.include stdcells.spice
* The sequencer's states at 12.5 ns a cycle: bias 160 cycles, class-B start 80, handover 80 and
* release 80. With search=1 the bank search follows, HOLD on and the pump off, and its first window
* opens 16 cycles later for 512. With search=0 the loop follows as with CTRL.override, its pump
* enabled and HOLD released.
.param tenable=200n tbias=2u tstate=1u tafter=1u code=16 search=1
.param tstart={tenable+tbias} thandover={tstart+tstate} trelease={thandover+tstate}
.param tloop={trelease+tstate} twindow={tloop+200n} twidth=6.4u
.param tpump={tloop+search} tstop={tloop+tafter+search*(twindow+twidth-tloop-tafter)}
.csparam tenable={tenable} tstop={tstop} twindow={twindow} twidth={twidth} search={search}

* decode the code into bit levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supplies already up, the pump on its own source
vsupply vdd 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}

* sequencer outputs through kit buffers
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+80p} {vdd})
vclassb classb_source 0 pwl(0 0 {tstart} 0 {tstart+80p} {vdd} {trelease} {vdd} {trelease+80p} 0)
vclassc classc_source 0 pwl(0 0 {thandover} 0 {thandover+80p} {vdd})
vpump_enable pump_enable_source 0 pwl(0 0 {tpump} 0 {tpump+80p} {vdd})
vhold hold_source 0 pwl(0 {vdd} {tpump} {vdd} {tpump+80p} 0)
vbypass bypass_source 0 pwl(0 0 {tenable} 0 {tenable+80p} {vdd} {tloop} {vdd} {tloop+80p} 0)
xenable_buf bias_enable enable_source vdd 0 sg13g2_buf_1
xclassb_buf classb_enable classb_source vdd 0 sg13g2_buf_1
xclassc_buf classc_enable classc_source vdd 0 sg13g2_buf_1
xpump_enable_buf pump_enable pump_enable_source vdd 0 sg13g2_buf_1
xhold_buf hold hold_source vdd 0 sg13g2_buf_1
xbypass_buf vvar_bypass bypass_source vdd 0 sg13g2_buf_1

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

* bias block, with the pump's reference current read at its port
xbias vdd 0 bias_enable vvar_bypass ibias_pump ibias_vco vhold vvar bias
vreference ibias_port ibias_pump 0

* pump with the detector idle, and the filter
xpump 0 vdd 0 vdd pump_enable hold vhold ibias_port vctrl vc1 vdd_pump 0 pump
xfilter vctrl vc1 0 filter

* core and tank
xcore outp outn classb_enable classc_enable ibias_vco vdd 0 vco
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xvaractor outp outn vctrl vvar 0 varactor
xcoil outp outn 0 coil

* wire loads as in the loop
xwirep outp 0 cparasitic c=8f
xwiren outn 0 cparasitic c=8f
xwirevctrl vctrl 0 cparasitic c=5f

* Seed the start with 0.1 pC across the tank at the class-B edge, since a symmetric tank would
* otherwise wait on numerical noise.
ikick outp outn pulse(0 1m {tstart+100p} 20p 20p 60p 1)

* The filter and VHOLD float while the bias block is off. 1 TOhm at every node gives the
* operating point a level.
.option method=trap klu reltol=3e-3 rshunt=1e12
.control
save v(outp) v(outn) v(vvar) v(vctrl) v(vhold) i(vreference) v(xpump.trim) v(xpump.replica) i(vsupply_pump)
save v(xbias.var_replica) v(xbias.bypass_gate)

* Stop at the window's opening and at every eighth of it, and report at each stop, so that a run
* cut short still gives the window's start.
if search > 0
  stop when time > $&twindow
end
tran 10p $&tstop 0 10p

* amplitude over the 5 ns before each point, the slow nodes at the point
let vd = v(outp)-v(outn)
let reference_ua = i(vreference)*1e6
let replica_mv = (v(xpump.replica)-v(vhold))*1e3
let failed = 0
foreach point 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0
  let at_time = tenable + $point*1e-6
  if at_time le time[length(time)-1]
    let from_time = at_time - 5e-9
    let m.high = 1e30
    let m.low = 1e30
    let m.vvar = 1e30
    let m.reference = 1e30
    let m.trim = 1e30
    let m.replica = 1e30
    let m.vctrl = 1e30
    meas tran m.high max vd from=$&from_time to=$&at_time
    meas tran m.low min vd from=$&from_time to=$&at_time
    meas tran m.vvar find v(vvar) at=$&at_time
    meas tran m.reference find reference_ua at=$&at_time
    meas tran m.trim find v(xpump.trim) at=$&at_time
    meas tran m.replica find replica_mv at=$&at_time
    meas tran m.vctrl find v(vctrl) at=$&at_time
    if abs(m.high) + abs(m.low) + abs(m.vvar) + abs(m.reference) + abs(m.trim) + abs(m.replica) + abs(m.vctrl) > 1e20
      let failed = 1
    end
    let amplitude = (m.high - m.low)/2
    let vvar_point = m.vvar
    let reference_point = m.reference
    let trim_point = m.trim
    let replica_point = m.replica
    let vctrl_point = m.vctrl
    echo "point $point us: amplitude_v $&amplitude vvar_v $&vvar_point reference_ua $&reference_point trim_v $&trim_point replica_mv $&replica_point vctrl_v $&vctrl_point"
  end
end

* VVAR at the window's opening, and the frequency over each part of the window and over all of it
if search > 0
  let window_vvar = v(vvar)[length(time)-1]
  let window_replica = v(xbias.var_replica)[length(time)-1]
  let window_gate = v(xbias.bypass_gate)[length(time)-1]
  echo "window_vvar_v = $&window_vvar"
  echo "window_replica_v = $&window_replica"
  echo "window opens: bypass gate $&window_gate V"
  let part_from = twindow
  let part_to = twindow
  repeat 8
    let part_to = part_to + twidth/8
    delete all
    stop when time > $&part_to
    resume
    let vd = v(outp)-v(outn)
    let last = length(time)-1
    let t0 = time[0,last-1]
    let t1 = time[1,last]
    let v0 = vd[0,last-1]
    let v1 = vd[1,last]
    let rising = (v0 lt 0) and (v1 ge 0)
    let crossing = t0-v0*(t1-t0)/(v1-v0+1e-12*(1-rising))
    let part = rising and (crossing ge part_from) and (crossing lt part_to)
    let whole = rising and (crossing ge twindow) and (crossing lt part_to)
    let part_count = mean(part)*length(part)
    let whole_count = mean(whole)*length(whole)
    let part_first = vecmin(crossing*part+(1-part))
    let part_last = vecmax(crossing*part)
    let whole_first = vecmin(crossing*whole+(1-whole))
    let whole_last = vecmax(crossing*whole)
    let part_ghz = (part_count-1)/(part_last-part_first)/1e9
    let whole_ghz = (whole_count-1)/(whole_last-whole_first)/1e9
    let now_vvar = v(vvar)[last]
    let now_gate = v(xbias.bypass_gate)[last]
    let now_us = (part_to-twindow)*1e6
    echo "window $&now_us us: part_ghz $&part_ghz window_ghz $&whole_ghz vvar_v $&now_vvar bypass_gate_v $&now_gate"
    let part_from = part_to
  end
  echo "window_ghz = $&whole_ghz"
end
let pump_peak_ma = vecmax(-i(vsupply_pump))*1e3
echo "pump_peak_ma = $&pump_peak_ma"
if failed > 0
  echo "error: a measure of the power-up run failed"
end
rusage totcputime
.endc
.end
