* divider bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param freq_ghz=2.40 ratio=14 amp=0.5 source_ohm=50 periods=9 ramp_ns=1

.param period={1e-9/freq_ghz}
.param bit3={floor(ratio/8)} bit2={floor(ratio/4)-2*floor(ratio/8)}
.param bit1={floor(ratio/2)-2*floor(ratio/4)} bit0={ratio-2*floor(ratio/2)}
.option method=trap klu
.csparam per={period} half={vdd/2} ratio={ratio} periods={periods}

* supplies, ramped from zero
* Start from power-up so that the divider must find its count with no reset, and so that the operating point
* does not have to resolve the TSPC loops with the clock at mid-rail.
vsup vdd 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vbufdiv vddbuf 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vdiv vdddiv 0 pwl(0 0 {ramp_ns*1e-9} {vdd})

* tank drive, amp is the differential peak
vtankp srcp 0 sin({vdd/2} {amp/2} {freq_ghz*1e9})
vtankn srcn 0 sin({vdd/2} {-amp/2} {freq_ghz*1e9})
rsrcp srcp tankp {source_ohm}
rsrcn srcn tankn {source_ohm}

* divider buffer
xbufdiv tankp tankn clk vddbuf 0 buffer

* ratio bits
vr3 bitin3 0 {vdd*bit3}
vr2 bitin2 0 {vdd*bit2}
vr1 bitin1 0 {vdd*bit1}
vr0 bitin0 0 {vdd*bit0}
xb3 r3 bitin3 vdd 0 sg13g2_buf_1
xb2 r2 bitin2 vdd 0 sg13g2_buf_1
xb1 r1 bitin1 vdd 0 sg13g2_buf_1
xb0 r0 bitin0 vdd 0 sg13g2_buf_1

* divider with detector load on fb
xdiv clk r3 r2 r1 r0 fb vdddiv 0 divider
xfbbuf fbbuf fb vdd 0 sg13g2_buf_2
xfbflop q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
* load the resistor model, since rppd needs r3_cmc
let divisor = ratio + 16
let tstop = (periods + 4.5)*divisor*per
let tstep = per/50
tran $&tstep $&tstop

* average fb period from the fourth rise, after the power-up transient
let first = 4
let last = first + periods
let edge.t0 = -1
let edge.t1 = -1
meas tran edge.t0 when v(fb)=half rise=$&first
meas tran edge.t1 when v(fb)=half rise=$&last
if edge.t0 < 0 or edge.t1 < 0
  echo "measurement failed: fb edges"
else
  let ratio_avg = (edge.t1 - edge.t0)/per/periods
  echo "ratio = $&ratio_avg"

  * spread of single periods
  let shortest = 1e9
  let longest = 0
  let n = first
  while n < last
    let edge.ta = -1
    let edge.tb = -1
    let m = n + 1
    meas tran edge.ta when v(fb)=half rise=$&n
    meas tran edge.tb when v(fb)=half rise=$&m
    let single = (edge.tb - edge.ta)/per
    if single < shortest
      let shortest = single
    end
    if single > longest
      let longest = single
    end
    let n = n + 1
  end
  echo "ratio_min = $&shortest"
  echo "ratio_max = $&longest"

  * input to fb delay, one stage at a time back from an fb edge
  let edge.tfb = -1
  let edge.t3 = -1
  let edge.t2 = -1
  let edge.t1c = -1
  let edge.t0c = -1
  let edge.tc = -1
  let edge.tz = -1
  meas tran edge.tfb when v(fb)=half rise=$&last
  let back = edge.tfb - 8*per
  meas tran edge.t3 when v(xdiv.out3)=half rise=1 td=$&back
  let back = edge.t3 - 8*per
  meas tran edge.t2 when v(xdiv.out2)=half rise=1 td=$&back
  let back = edge.t2 - 4*per
  meas tran edge.t1c when v(xdiv.out1)=half rise=1 td=$&back
  let back = edge.t1c - 2*per
  meas tran edge.t0c when v(xdiv.out0)=half rise=1 td=$&back
  let back = edge.t0c - per
  meas tran edge.tc when v(clk)=half rise=1 td=$&back
  let back = edge.tc - per
  let tankdiff = v(tankp) - v(tankn)
  meas tran edge.tz when tankdiff=0 rise=1 td=$&back
  if edge.tfb < 0 or edge.t3 < 0 or edge.t2 < 0 or edge.t1c < 0 or edge.t0c < 0 or edge.tc < 0 or edge.tz < 0
    echo "measurement failed: delay"
  else
    let fb_delay_ps = (edge.tfb - edge.tz)*1e12
    echo "fb_delay_ps = $&fb_delay_ps"
  end
  let mean.idiv = 0
  meas tran mean.idiv avg i(vdiv) from=$&edge.t0 to=$&edge.t1
  let divider_ma = -mean.idiv*1e3
  echo "divider_ma = $&divider_ma"
end
rusage everything
.endc
.end
