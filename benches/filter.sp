* filter bench
.include header.spice
.include cells.spice
.include stdcells.spice
* drive the control node at the hold voltage
vout out 0 dc {vdd/2} ac 1
xfilter out vc1 0 filter

.control

* fit the series branch and the shunt capacitor at a high frequency
ac lin 1 200meg 200meg
let y = -i(vout)
let wh = 2*pi*200e6
let gh = real(y)
let bh = imag(y)
let c2 = bh/wh
let r_kohm = 1/gh/1000

* take the total capacitance at a low frequency
ac lin 1 10k 10k
let yl = -i(vout)
let wl = 2*pi*10e3
let ctotal = imag(yl)/wl
let c1 = ctotal - ac1.c2
let c1_pf = c1*1e12
let c2_pf = ac1.c2*1e12
echo "r_kohm = $&ac1.r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
rusage everything
.endc
.end
