* buffer bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param freq_ghz=2.44 amp=0.5 source_ohm=50 sweep=1 ramp_ns=1 wave=0

.param period={1e-9/freq_ghz}
.option method=trap klu
.csparam per={period} half={vdd/2} amp={amp} sweep={sweep} rsource={source_ohm} wave={wave}

* supplies, one per buffer, ramped from zero
* Start from power-up, because the operating point cannot always resolve the divider's TSPC loops with its clock
* at mid-rail.
vsup vdd 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vbufclk vddclk 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vbufdiv vdddiv 0 pwl(0 0 {ramp_ns*1e-9} {vdd})

* tank drive, amp is the differential peak
vtankp srcp 0 sin({vdd/2} {amp/2} {freq_ghz*1e9})
vtankn srcn 0 sin({vdd/2} {-amp/2} {freq_ghz*1e9})
rsrcp srcp tankp {source_ohm}
rsrcn srcn tankn {source_ohm}

* clock output buffer with wire and ADC clock input
xbufclk tankp tankn clkout vddclk 0 buffer
xwire clkout 0 cparasitic c=300f
xadc adcclk clkout vdd 0 sg13g2_buf_8

* divider buffer with the divider, ratio 14
xbufdiv tankp tankn divclk vdddiv 0 buffer
vhigh high 0 {vdd}
vlow low 0 0
xb3 r3 high vdd 0 sg13g2_buf_1
xb2 r2 high vdd 0 sg13g2_buf_1
xb1 r1 high vdd 0 sg13g2_buf_1
xb0 r0 low vdd 0 sg13g2_buf_1
xdiv divclk r3 r2 r1 r0 fb vdd 0 divider
xfbload fbbuf fb vdd 0 sg13g2_buf_2

.control
set num_threads=1
* load the resistor model, since rppd needs r3_cmc
let tstop = 75*per
let tstep = per/50
let first = 1
let count = 10
let settle = 60*per
tran $&tstep $&tstop

* with wave > 0, keep CLKOUT for the crossings bench, which measures its duty itself
if wave > 0
  set filetype=binary
  write clkout.raw v(clkout)
end

* average duty of clkout over ten cycles, after 60 cycles of power-up
let hightime = 0
let ok = 1
let n = first
let edge.tr0 = -1
meas tran edge.tr0 when v(clkout)=half rise=$&first td=$&settle
let last = first + count
let edge.tr1 = -1
meas tran edge.tr1 when v(clkout)=half rise=$&last td=$&settle
while n < last
  let edge.tr = -1
  let edge.tf = -1
  meas tran edge.tr when v(clkout)=half rise=$&n td=$&settle
  meas tran edge.tf when v(clkout)=half fall=1 td=$&edge.tr
  if edge.tr < 0 or edge.tf < 0
    let ok = 0
  end
  let hightime = hightime + edge.tf - edge.tr
  let n = n + 1
end
if edge.tr0 < 0 or edge.tr1 < 0 or ok = 0
  echo "measurement failed: clkout edges"
else
  let duty_pct = 100*hightime/(edge.tr1 - edge.tr0)
  let out_period_ratio = (edge.tr1 - edge.tr0)/per/count
  echo "duty_pct = $&duty_pct"
  echo "out_period_ratio = $&out_period_ratio"
  * tank zero crossing to clkout rise
  let tback = edge.tr0 - per
  let edge.tz = -1
  let tankdiff = v(tankp) - v(tankn)
  meas tran edge.tz when tankdiff=0 rise=1 td=$&tback
  if edge.tz < 0
    echo "measurement failed: delay"
  else
    let delay_ps = (edge.tr0 - edge.tz)*1e12
    echo "delay_ps = $&delay_ps"
  end
  let mean.iclk = 0
  let mean.idiv = 0
  meas tran mean.iclk avg i(vbufclk) from=$&edge.tr0 to=$&edge.tr1
  meas tran mean.idiv avg i(vbufdiv) from=$&edge.tr0 to=$&edge.tr1
  let buffer_ma = -mean.iclk*1e3
  let buffer_div_ma = -mean.idiv*1e3
  echo "buffer_ma = $&buffer_ma"
  echo "buffer_div_ma = $&buffer_div_ma"
  * input capacitance of one side of one buffer, current projected on the slope of the tank voltage
  let slope = deriv(v(tankp))
  let current = (v(srcp) - v(tankp))/rsource
  let product = current*slope
  let square = slope*slope
  let mean.product = 0
  let mean.square = 0
  meas tran mean.product integ product from=$&edge.tr0 to=$&edge.tr1
  meas tran mean.square integ square from=$&edge.tr0 to=$&edge.tr1
  let input_ff = mean.product/mean.square/2*1e15
  echo "input_ff = $&input_ff"
end

* lowest differential peak that keeps duty and period
* Each run makes a new plot, so the loop state is kept in shell variables.
if sweep > 0
  set minamp = -1
  set passing = 1
  foreach level 1.2 0.6 0.4 0.3 0.25 0.2 0.15 0.1
    if $passing > 0
      alterparam amp=$level
      reset
      tran $&tstep $&tstop
      let first = 1
      let count = 10
      let settle = 60*per
      let last = first + count
      let hightime = 0
      let ok = 1
      let n = first
      let edge.tr0 = -1
      let edge.tr1 = -1
      meas tran edge.tr0 when v(clkout)=half rise=$&first td=$&settle
      meas tran edge.tr1 when v(clkout)=half rise=$&last td=$&settle
      while n < last
        let edge.tr = -1
        let edge.tf = -1
        meas tran edge.tr when v(clkout)=half rise=$&n td=$&settle
        meas tran edge.tf when v(clkout)=half fall=1 td=$&edge.tr
        if edge.tr < 0 or edge.tf < 0
          let ok = 0
        end
        let hightime = hightime + edge.tf - edge.tr
        let n = n + 1
      end
      if edge.tr0 < 0 or edge.tr1 < 0 or ok = 0
        set passing = 0
      else
        let duty = 100*hightime/(edge.tr1 - edge.tr0)
        let ratio = (edge.tr1 - edge.tr0)/per/count
        echo "amplitude $level gives duty $&duty and period ratio $&ratio"
        if duty < 45 or duty > 55 or abs(ratio - 1) > 0.01
          set passing = 0
        else
          set minamp = $level
        end
      end
    end
  end
  echo "min_amp_ok_v = $minamp"
end
.endc
.end
