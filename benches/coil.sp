* coil bench
.include header.spice
.include cells.spice
.include stdcells.spice

* differential drive across the coil
vdrivep outp 0 dc 0 ac 0.5
vdriven outn 0 dc 0 ac 0.5 180
xdut outp outn 0 coil

.control
ac lin 1 2.44e9 2.44e9
let z = 1/(-i(vdrivep))
let omega = 2*pi*2.44e9
let inductance = imag(z)/omega*1e9
let quality = imag(z)/real(z)
echo "coil_nh = $&inductance"
echo "coil_q = $&quality"
.endc
.end
