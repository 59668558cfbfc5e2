* div23 bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param freq_ghz=3.2 edge_ps=50 cycles=40

.param period={1e-9/freq_ghz} edge={edge_ps*1e-12}
.option method=trap klu
.csparam per={period} cycles={cycles} half={vdd/2}

* supplies
vsup vdd 0 {vdd}
vcell vddcell 0 {vdd}

* clock and logic levels
vclk clkraw 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xbclk clk clkraw vdd 0 sg13g2_buf_4
vhigh high 0 {vdd}
vlow low 0 0
xbmod modin high vdd 0 sg13g2_buf_1
xbp0 p0 low vdd 0 sg13g2_buf_1
xbp1 p1 high vdd 0 sg13g2_buf_1

* cells under test, p = 0 and p = 1
xdut0 clk modin p0 mod0 out0 vddcell 0 div23
xdut1 clk modin p1 mod1 out1 vddcell 0 div23

* next cell on out, previous cell modin on modout
xnext0 out0 modin low nmod0 nout0 vdd 0 div23
xnext1 out1 modin low nmod1 nout1 vdd 0 div23
xprev0 pm0 mod0 vdd 0 sg13g2_inv_1
xprev1 pm1 mod1 vdd 0 sg13g2_inv_1

.control
set num_threads=1
let tstop = cycles*per
let tstep = per/50
tran $&tstep $&tstop
let k = 6
* count out periods over the second half of the run
let edge.t0 = -1
let edge.t1 = -1
meas tran edge.t0 when v(out0)=half rise=4
meas tran edge.t1 when v(out0)=half rise=10
if edge.t0 < 0 or edge.t1 < 0
  echo "measurement failed: out0 edges"
else
  let ratio_p0 = (edge.t1 - edge.t0)/per/k
  echo "ratio_p0 = $&ratio_p0"
end
let edge.t2 = -1
let edge.t3 = -1
meas tran edge.t2 when v(out1)=half rise=3
meas tran edge.t3 when v(out1)=half rise=9
if edge.t2 < 0 or edge.t3 < 0
  echo "measurement failed: out1 edges"
else
  let ratio_p1 = (edge.t3 - edge.t2)/per/k
  echo "ratio_p1 = $&ratio_p1"
end
* clock edge.to out delay of the p = 0 cell
let edge.tc = -1
let edge.to = -1
meas tran edge.to when v(out0)=half rise=6
let tback = edge.to - per
meas tran edge.tc when v(clk)=half rise=1 td=$&tback
if edge.tc < 0 or edge.to < 0
  echo "measurement failed: delay"
else
  let clk_to_out_ps = (edge.to - edge.tc)*1e12
  echo "clk_to_out_ps = $&clk_to_out_ps"
end
let cell_ma = -mean(i(vcell))*1e3/2
echo "cell_ma = $&cell_ma"
.endc
.end
