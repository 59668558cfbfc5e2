* bank switching bench
.include header.spice
.include cells.spice
.include stdcells.spice

.param ratio=14 first_ns=30 step_ns=40 edge_ps=80 kick=0.01 tank_cm=0.55 sequence=0
.param tclassb=0.2n tclassc=2n tclassboff=3.5n
.param t1={first_ns*1n} t2={t1+step_ns*1n} t3={t2+step_ns*1n} t4={t3+step_ns*1n}
.param t5={t4+step_ns*1n} t6={t5+step_ns*1n} tstop={t6+step_ns*1n} edge={edge_ps*1p}
.param r3={floor(ratio/8)} r2={floor(ratio/4)-2*floor(ratio/8)} r1={floor(ratio/2)-2*floor(ratio/4)}
.param r0={ratio-2*floor(ratio/2)}
.csparam tstop={tstop} first={t1} step={step_ns*1n} divide={ratio+16} supply={vdd}
.csparam sequence={sequence}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Step the code 15, 16, 24, 16, 15, 31, 15 (sequence 0): the 15 to 16 transition and
* back, then bit 3 alone on and off, then bit 4 alone on and off.
.if (sequence == 0)
vbit4 in4 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0)
vbit3 in3 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4} 0 {t4+edge} {vdd})
vbit2 in2 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t4} 0 {t4+edge} {vdd})
vbit1 in1 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t4} 0 {t4+edge} {vdd})
vbit0 in0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t4} 0 {t4+edge} {vdd})

* Step the code 0, 16, 0, 31, 0, 1, 0 (sequence 1): from and to code 0, where the off
* switches see the largest swing.
.elseif (sequence == 1)
vbit4 in4 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd}
+ {t4} {vdd} {t4+edge} 0)
vbit3 in3 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vbit2 in2 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vbit1 in1 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vbit0 in0 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0)

* Stop on any other sequence with a source that has no value, because no step would be measured.
.else
vunknown_sequence in4 0 unknown_sequence
.endif

xdrive4 bank4 in4 vdd_bench 0 sg13g2_buf_1
xdrive3 bank3 in3 vdd_bench 0 sg13g2_buf_1
xdrive2 bank2 in2 vdd_bench 0 sg13g2_buf_1
xdrive1 bank1 in1 vdd_bench 0 sg13g2_buf_1
xdrive0 bank0 in0 vdd_bench 0 sg13g2_buf_1

* static controls through a source resistance
vratio3 ratio3_source 0 {r3*vdd}
vratio2 ratio2_source 0 {r2*vdd}
vratio1 ratio1_source 0 {r1*vdd}
vratio0 ratio0_source 0 {r0*vdd}
rratio3 ratio3_source ratio3 1k
rratio2 ratio2_source ratio2 1k
rratio1 ratio1_source ratio1 1k
rratio0 ratio0_source ratio0 1k
vhigh high_source 0 {vdd}
vlow low_source 0 0
rbias high_source bias_enable 1k
rhold high_source hold 1k
rpump low_source pump_enable 1k
rup low_source up 1k
rupb high_source upb 1k
rdn low_source dn 1k
rdnb high_source dnb 1k

* start-up sequence through kit buffers
vstartb inb 0 pwl(0 0 {tclassb} 0 {tclassb+80p} {vdd} {tclassboff} {vdd} {tclassboff+80p} 0)
vstartc inc 0 pwl(0 0 {tclassc} 0 {tclassc+80p} {vdd})
xdriveb classb_enable inb vdd_bench 0 sg13g2_buf_1
xdrivec classc_enable inc vdd_bench 0 sg13g2_buf_1

* bias, and VCTRL held at VHOLD by the pump as during the bank search
xbias vdd 0 bias_enable 0 ibias_pump ibias_vco vhold vvar bias
xpump up upb dn dnb pump_enable hold vhold ibias_pump vctrl vc1 vdd 0 pump
xfilter vctrl vc1 0 filter

* tank and core
xcore outp outn classb_enable classc_enable ibias_vco vdd 0 vco
xvaractor outp outn vctrl vvar 0 varactor
xbank outp outn bank4 bank3 bank2 bank1 bank0 vdd 0 bank
xcoil outp outn 0 coil

* output and divider buffers with their loads
xbufout outp outn clkout vdd 0 buffer
xwireclk clkout 0 cparasitic c=300f
xadc adc_clock clkout vdd 0 sg13g2_buf_8
xbufdiv outp outn divclk vdd 0 buffer
xdivider divclk ratio3 ratio2 ratio1 ratio0 fb vdd 0 divider
xdetector detector_input fb vdd 0 sg13g2_buf_1

* wire loads
xwoutp outp 0 cparasitic c=8f
xwoutn outn 0 cparasitic c=8f
xwvctrl vctrl 0 cparasitic c=5f
xwdivclk divclk 0 cparasitic c=4f
xwfb fb 0 cparasitic c=6f

* Kick the tank and hold both buffer outputs low for the operating point, because a
* self-biased buffer at mid-rail leaves the TSPC stages half on.
.ic v(outp)={tank_cm+kick} v(outn)={tank_cm-kick} v(divclk)=0 v(clkout)=0

* The 1 TOhm shunts give the transistors' internal noise nodes a DC path.
.option method=trap klu reltol=2e-3 rshunt=1e12
.control
save v(outp) v(outn) v(fb) v(vhold) v(vvar) v(vctrl)
+ v(xbank.gate4) v(xbank.nodep4) v(xbank.noden4) v(xbank.gate3) v(xbank.nodep3) v(xbank.noden3)
+ v(xbank.gate2) v(xbank.nodep2) v(xbank.noden2) v(xbank.gate1) v(xbank.nodep1) v(xbank.noden1)
+ v(xbank.gate0) v(xbank.nodep0) v(xbank.noden0)
tran 8p $&tstop 0 8p
rusage totiter tottime

* bias levels at the end of the run
let vhold_end = v(vhold)[length(time)-1]
let vvar_end = v(vvar)[length(time)-1]
let vctrl_end = v(vctrl)[length(time)-1]
echo "bias.vhold_v = $&vhold_end"
echo "bias.vvar_v = $&vvar_end"
echo "bias.vctrl_v = $&vctrl_end"

* largest terminal voltages of every bank device
* The pull-downs share the switch's gate and nodes, and their drains see the node voltage.
let vdg_all = 0
let vds_all = 0
let vgs_all = 0
let bit = 0
while bit le 4
  let gate = v(xbank.gate{$&bit})
  let nodep = v(xbank.nodep{$&bit})
  let noden = v(xbank.noden{$&bit})
  let vdg = vecmax(nodep-gate)
  let vdg = vdg+(vecmax(noden-gate)-vdg+abs(vecmax(noden-gate)-vdg))/2
  let vds = vecmax(abs(nodep-noden))
  let vds = vds+(vecmax(nodep)-vds+abs(vecmax(nodep)-vds))/2
  let vds = vds+(vecmax(noden)-vds+abs(vecmax(noden)-vds))/2
  let vgs = vecmax(gate-nodep)
  let vgs = vgs+(vecmax(gate-noden)-vgs+abs(vecmax(gate-noden)-vgs))/2
  echo "switch{$&bit}_vdg_max_v = $&vdg"
  echo "switch{$&bit}_vds_max_v = $&vds"
  echo "switch{$&bit}_vgs_max_v = $&vgs"
  let vdg_all = vdg_all+(vdg-vdg_all+abs(vdg-vdg_all))/2
  let vds_all = vds_all+(vds-vds_all+abs(vds-vds_all))/2
  let vgs_all = vgs_all+(vgs-vgs_all+abs(vgs-vgs_all))/2
  let bit = bit+1
end
echo "switch_vdg_max_v = $&vdg_all"
echo "switch_vds_max_v = $&vds_all"
echo "switch_vgs_max_v = $&vgs_all"

* resample on an even 8 ps grid
let vd = v(outp)-v(outn)
let fbv = v(fb)
linearize vd fbv
let last = length(time)-1

* Envelope of the difference, the largest magnitude over the last 240 ps, which holds
* at least half a cycle down to 2.1 GHz.
let span = 30
let magnitude = abs(vd)
let envelope = magnitude[span,last]
let shift = 1
while shift le span
  let earlier = magnitude[span-shift,last-shift]
  let envelope = (envelope+earlier+abs(envelope-earlier))/2
  let shift = shift+1
end
let tenvelope = time[span,last]

* rising zero crossings of the difference, interpolated
let t0 = time[0,last-1]
let t1 = time[1,last]
let v0 = vd[0,last-1]
let v1 = vd[1,last]
let tank_rise = (v0 lt 0) and (v1 ge 0)
let tank_time = t0-v0*(t1-t0)/(v1-v0+1e-12*(1-tank_rise))

* rising FB edges at half the supply, interpolated
let f0 = fbv[0,last-1]-supply/2
let f1 = fbv[1,last]-supply/2
let fb_rise = (f0 lt 0) and (f1 ge 0)
let fb_time = t0-f0*(t1-t0)/(f1-f0+1e-12*(1-fb_rise))

* codes of each step
if sequence = 0
  compose code_from values 15 16 24 16 15 31
  compose code_to values 16 24 16 15 31 15
end
if sequence = 1
  compose code_from values 0 16 0 31 0 1
  compose code_to values 16 0 31 0 1 0
end
let least_all = 10
let recovery_all = 0
let missed_all = 0
let step_index = 0
while step_index lt 6
  let start = first+step_index*step
  let finish = start+step
  let from = code_from[step_index]
  let to = code_to[step_index]

  * least amplitude, settled amplitude and recovery to 90% of it
  let inside = (tenvelope ge start) and (tenvelope lt finish)
  let least = vecmin(envelope*inside+10*(1-inside))
  let tail = (tenvelope ge finish-5n) and (tenvelope lt finish)
  let settled = mean(envelope*tail)/mean(tail)
  let below = inside and (envelope lt 0.9*settled)
  let recovery = abs(vecmax((tenvelope-start)*below))*1e9

  * tank frequency over 5 ns before the step and at the end of its window
  let before = tank_rise and (tank_time ge start-5.2n) and (tank_time lt start-0.2n)
  let after = tank_rise and (tank_time ge finish-5.2n) and (tank_time lt finish-0.2n)
  let count_before = mean(before)*length(before)
  let count_after = mean(after)*length(after)
  let freq_before = 0
  let freq_after = 0
  if count_before ge 5
    let freq_before = (count_before-1)/(vecmax(tank_time*before)-vecmin(tank_time*before+(1-before)))
  end
  if count_after ge 5
    let freq_after = (count_after-1)/(vecmax(tank_time*after)-vecmin(tank_time*after+(1-after)))
  end

  * FB edges against the count expected from the last edge before the step
  * The phase in FB cycles is accumulated at the old frequency up to the step and at the
  * new one after it, so an edge that comes late by a whole cycle reads as one missed.
  let anchor = vecmax(fb_time*fb_rise*(fb_time lt start))
  let counted = fb_rise and (fb_time gt anchor) and (fb_time le finish)
  let count_fb = mean(counted)*length(counted)
  let last_edge = vecmax(fb_time*counted)
  if count_fb lt 1
    let last_edge = anchor
  end
  let phase_start = (start-anchor)*freq_before/divide
  let phase_last = phase_start+(last_edge-start)*freq_after/divide
  if count_fb lt 1
    let phase_last = 0
  end
  let phase_end = phase_start+(finish-start)*freq_after/divide
  let missed = floor(phase_last-count_fb+0.5)+floor(phase_end-phase_last)
  * Read a step with no edge before it or no tank frequency as 99 missed edges, a failure.
  if (anchor le 0) or (freq_before le 0) or (freq_after le 0)
    let missed = 99
  end
  let slip = (phase_last-count_fb)*divide

  echo "least_amplitude_v_{$&from}_{$&to} = $&least"
  echo "settled_amplitude_v_{$&from}_{$&to} = $&settled"
  echo "recovery_ns_{$&from}_{$&to} = $&recovery"
  echo "fb_missed_{$&from}_{$&to} = $&missed"
  echo "fb.slip_cycles_{$&from}_{$&to} = $&slip"
  let before_ghz = freq_before/1e9
  let after_ghz = freq_after/1e9
  echo "tank.before_ghz_{$&from}_{$&to} = $&before_ghz"
  echo "tank.after_ghz_{$&from}_{$&to} = $&after_ghz"
  let least_all = least_all+(least-least_all-abs(least-least_all))/2
  let recovery_all = recovery_all+(recovery-recovery_all+abs(recovery-recovery_all))/2
  let missed_all = missed_all+abs(missed)
  let step_index = step_index+1
end
echo "least_amplitude_v = $&least_all"
echo "recovery_ns = $&recovery_all"
echo "fb_missed = $&missed_all"
.endc
.end
