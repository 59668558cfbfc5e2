* gate edge noise bench
.include header.spice
.include cells.spice
.include stdcells.spice
* The sign-off header may select KLU, which has no noise analysis.
.option sparse
.param edge=60p
.csparam half={vdd/2}

vsupply vdd 0 {vdd}

* one kit inverter on its own supply, driven through a kit buffer and loaded by four of its kind
vsource in_source 0 pulse(0 {vdd} 200p {edge} {edge} 1n 2n)
xdrive in in_source vdd 0 sg13g2_buf_1
vgate vdd_gate 0 {vdd}
xgate out in vdd_gate 0 sg13g2_inv_1
xload1 load1 out vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1
xload3 load3 out vdd 0 sg13g2_inv_1
xload4 load4 out vdd 0 sg13g2_inv_1

* the same inverter held in the middle of an edge, its output current in A as V
vmid_in mid_in 0 dc {vdd/2} ac 1
xmid mid_out mid_in vdd 0 sg13g2_inv_1
vmid_out mid_out 0 {vdd/2}
hsense sense 0 vmid_out 1

.option method=trap
.control
tran 1p 2.5n 0 1p

* the output's rising edge, 20 to 80%, and the charge that the supply gave it
let low = 0.2*2*half
let high = 0.8*2*half
meas tran edge.start when v(out)=$&low rise=1
meas tran edge.stop when v(out)=$&high rise=1
let edge.rise_s = edge.stop-edge.start
let supply = -i(vgate)
meas tran edge.charge_c integ supply from=1.15n to=2.15n
echo "edge.rise_s = $&edge.rise_s"
echo "edge.charge_c = $&edge.charge_c"

* the white current density of the held inverter at 1 GHz
noise v(sense) vmid_in lin 1 1g 1g
setplot noise1
let edge.density_a = mean(onoise_spectrum)
echo "edge.density_a = $&edge.density_a"
.endc
.end
