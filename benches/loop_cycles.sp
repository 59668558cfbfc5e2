* ten transistor cycles bench
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll.sp

.param code=16 vctrl_preset=0.6 vc1_preset=0.6 ratio=14 step_ps=100 cycles=10 lead_ns=4 step_max_ps=8
.param hold_ns=6 kick=0.034 tank_cm=0.55 ref_period=12.5n edge=60p
.csparam lead={lead_ns*1n} half={vdd/2} vdd={vdd} step={step_ps*1p} cycles={cycles}
.csparam ref_period={ref_period} edge={edge} divide={ratio+16} settled={hold_ns*1n+4n}

* decode the bank code and ratio
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param r3={floor(ratio/8)} r2={floor(ratio/4)-2*floor(ratio/8)} r1={floor(ratio/2)-2*floor(ratio/4)}
.param r0={ratio-2*floor(ratio/2)}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Reference through a kit buffer, from two sources in series. vtrain gives one pulse at 1 ns
* that times the buffer, and both are moved once the divider's phase is known.
vtrain ref_train 0 pulse(0 {vdd} 1n {edge} {edge} 2n 1)
vclear ref_source ref_train pulse(0 {vdd} 1 {edge} {edge} 2n 2)
xrefbuf ref ref_source vdd_bench 0 sg13g2_buf_2

* static controls through a source resistance, as tie cells would hold them
vbank4 bank4_source 0 {b4*vdd}
vbank3 bank3_source 0 {b3*vdd}
vbank2 bank2_source 0 {b2*vdd}
vbank1 bank1_source 0 {b1*vdd}
vbank0 bank0_source 0 {b0*vdd}
rbank4 bank4_source bank4 1k
rbank3 bank3_source bank3 1k
rbank2 bank2_source bank2 1k
rbank1 bank1_source bank1 1k
rbank0 bank0_source bank0 1k
vratio3 ratio3_source 0 {r3*vdd}
vratio2 ratio2_source 0 {r2*vdd}
vratio1 ratio1_source 0 {r1*vdd}
vratio0 ratio0_source 0 {r0*vdd}
rratio3 ratio3_source ratio3 1k
rratio2 ratio2_source ratio2 1k
rratio1 ratio1_source ratio1 1k
rratio0 ratio0_source ratio0 1k

* Enables through kit buffers. The class-C core runs from time zero with the class-B pair
* off, since the tank is kicked near its steady amplitude below.
vbias bias_source 0 {vdd}
rbias bias_source bias_enable 1k
vclassb classb_source 0 0
vclassc classc_source 0 {vdd}
vpump pump_source 0 pulse(0 {vdd} 1 100p 100p 1 2)
vhold hold_source 0 0
rhold hold_source hold 1k
xclassb classb_enable classb_source vdd_bench 0 sg13g2_buf_1
xclassc classc_enable classc_source vdd_bench 0 sg13g2_buf_1
xpumpen pump_enable pump_source vdd_bench 0 sg13g2_buf_1

* Hold VCTRL at its preset for the first few nanoseconds, while the tank starts. Once the
* tank swings, the varactor's charge lifts VCTRL by about 20 mV, which would otherwise decay
* through R over some 40 ns and pull FB in the compared cycles.
vfix fix_source 0 {vctrl_preset}
vfixgate fix_gate 0 pwl(0 {vdd} {hold_ns*1n} {vdd} {hold_ns*1n+100p} 0)
sfix fix_source vctrl fix_gate 0 fix_switch
.model fix_switch sw(vt={vdd/2} vh=0 ron=100 roff=1e13)

* loop under test
xpll ref clkout fb vctrl bank4 bank3 bank2 bank1 bank0 ratio3 ratio2 ratio1 ratio0
+ bias_enable 0 classb_enable classc_enable pump_enable hold phase_ok vdd 0 pll

* ADC clock input and its wire
xclkwire clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd 0 sg13g2_buf_8

* Preset the filter and kick the tank. The kick puts about 20 mA in the coil, which rings
* up close to the steady swing. Hold both buffer outputs low for the operating point,
* because a self-biased buffer at mid-rail leaves the TSPC stages half on.
.ic v(vctrl)={vctrl_preset} v(xpll.vc1)={vc1_preset} v(xpll.outp)={tank_cm+kick} v(xpll.outn)={tank_cm-kick}
+ v(xpll.divclk)=0 v(clkout)=0

* Keep reltol at 1e-3 for the picosecond figures. The 10 GOhm shunts and a gmin of 1e-10 give
* the transistors' internal nodes a DC path. With 1 TOhm and the default gmin the operating point
* found a singular matrix in the varactor's bias resistor at slow.
* Both detector flip-flops start clear (q low, qn high), as a reset leaves them. Without it the
* operating point can stall between the two states of their keepers.
.ic v(xpll.xpfd.up_q)=0 v(xpll.xpfd.down_q)=0 v(xpll.xpfd.up_qn)={vdd} v(xpll.xpfd.down_qn)={vdd}

.option method=trap klu reltol=1e-3 rshunt=1e10 gmin=1e-10
.tran {step_max_ps*1p} {lead_ns*1n+(cycles+5)*ref_period} 0 {step_max_ps*1p}

.control
save time v(ref_source) v(ref) v(fb) v(xpll.divclk) v(vctrl) v(xpll.vc1) v(phase_ok) i(vsupply) v(xpll.up) v(xpll.dn)

* Keep the operating point's fallback transient short. Its default of 10 us runs for half an
* hour when gmin and source stepping fail, and it loses the preset VCTRL and C1, so the bench
* takes it as a failure and tries a nudged preset instead.
optran 1 1 1 10p 2n 0

* Run with the pump off and the reference quiet until the first FB rise after the lead-in,
* which skips the divider's power-up edge.
stop when time > $&lead
run
let last = length(time)-1
if v(fb)[last] gt half
  delete all
  stop when v(fb) < $&half
  resume
end
delete all
stop when v(fb) > $&half
resume

* Read the detector's state 1 ns after that rise, once its flip-flops have settled
let settle.at = time[length(time)-1]+1n
delete all
stop when time > $&settle.at
resume

* time the reference buffer on its first pulse
let buffer.source = 1n+edge/2
meas tran buffer.output when v(ref)=$&half rise=1
let buffer.delay = buffer.output-buffer.source

* last two FB rises so far, interpolated
let last = length(time)-1
let t0 = time[0,last-1]
let t1 = time[1,last]
let v0 = v(fb)[0,last-1]
let v1 = v(fb)[1,last]
let rising = (v0 lt half) and (v1 ge half)
let crossing = t0+(half-v0)*(t1-t0)/(v1-v0+1e-12*(1-rising))
let fb.last = vecmax(crossing*rising)
let now = time[last]

* Take the FB period from the divider clock from 4 ns after VCTRL is let go, because the first FB
* period after power-up is irregular.
let c0 = v(xpll.divclk)[0,last-1]
let c1 = v(xpll.divclk)[1,last]
let clock.rising = (c0 lt half) and (c1 ge half) and (t0 ge settled)
let clock.crossing = t0+(half-c0)*(t1-t0)/(c1-c0+1e-12*(1-clock.rising))
let clock.count = mean(clock.rising)*length(clock.rising)
let clock.first = vecmin(clock.crossing*clock.rising+(1-clock.rising))
let clock.last = vecmax(clock.crossing*clock.rising)
let fb.period = 0
if clock.count ge 10
  let fb.period = divide*(clock.last-clock.first)/(clock.count-1)
end

* A DN that FB set with no reference edge before it is cleared by a lone reference pulse
* now, and the pump is enabled after that. An UP left by the timing pulse is cleared by
* the next FB edge, so the pump then waits for that edge.
let dn.stale = v(xpll.dn)[last] gt half
let up.stale = v(xpll.up)[last] gt half
let clear.at = now+0.3n
let release.at = clear.at+3n
if up.stale
  let release.at = fb.last+fb.period+1n
end
let fb.next = fb.last+fb.period
while fb.next-step-buffer.delay lt release.at+2n
  let fb.next = fb.next+fb.period
end

* The train places the next FB edge step late at the detector. The run ends 1.5 ns after
* the last compared FB edge is due, which leaves that edge room to land 100 ps either side.
let train.at = fb.next-step-buffer.delay-edge/2
let train.high = ref_period/2-edge
let stop.at = fb.next+cycles*ref_period+1.5n
echo "lead.buffer_delay_s = $&buffer.delay"
echo "lead.fb_last_s = $&fb.last"
echo "lead.fb_period_s = $&fb.period"
echo "lead.clock_rises = $&clock.count"
echo "lead.dn_stale = $&dn.stale"
echo "lead.up_stale = $&up.stale"

* Move the reference and release the pump, unless the divider gave no edge or its period
* lies over 2% from the reference's.
if fb.last gt lead and abs(fb.period-ref_period) lt 0.02*ref_period
  echo "lead.first_compared_s = $&fb.next"
  echo "lead.stop_s = $&stop.at"
  if dn.stale
    alter @vclear[pulse] = [ 0 $&vdd $&clear.at $&edge $&edge 1n 1 ]
  end
  alter @vtrain[pulse] = [ 0 $&vdd $&train.at $&edge $&edge $&train.high $&ref_period ]
  alter @vpump[pulse] = [ 0 $&vdd $&release.at 100p 100p 1 2 ]
  delete all
  stop when time > $&stop.at
  resume
end

write cycles.raw time v(ref_source) v(ref) v(fb) v(xpll.divclk) v(vctrl) v(xpll.vc1) v(phase_ok) i(vsupply)
rusage everything
.endc
.end
