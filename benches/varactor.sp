* varactor bench
.include header.spice
.include cells.spice
.include stdcells.spice
.param vcm=0.55

* replica for the gate bias, one unit at 10 uA in its own isolated p-well on vhold
vsupply vdd 0 {vdd}
vhold vhold 0 {vdd/2}
ireplica vdd vvar 10u
xreplica vvar vvar vhold vhold sg13_lv_nmos w=2u l=0.25u rfmode=1

* differential drive of the tank nodes
vdrivep outp 0 dc {vcm} ac 0.5
vdriven outn 0 dc {vcm} ac 0.5 180
vcontrol vctrl 0 {vdd/2}
xdut outp outn vctrl vvar 0 varactor

.control
let supply = @vsupply[dc]
let omega = 2*pi*2.44e9

* sweep the control voltage at 2.44 GHz
let vset = 0.1
while vset < supply - 0.05
  alter vcontrol dc = $&vset
  ac lin 1 2.44e9 2.44e9
  let y = -i(vdrivep)
  let cdiff = imag(y)/omega*1e15
  let qdiff = imag(y)/real(y)
  echo vctrl $&vset cdiff_ff $&cdiff q $&qdiff
  let vset = vset+0.05
end

* report the window ends and VHOLD
let vset = 0.3
alter vcontrol dc = $&vset
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let cdiff = imag(y)/omega*1e15
let qdiff = imag(y)/real(y)
echo "cvar_ff_low = $&cdiff"
echo "qvar_low = $&qdiff"

let vset = supply/2
alter vcontrol dc = $&vset
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let cdiff = imag(y)/omega*1e15
let qdiff = imag(y)/real(y)
echo "cvar_ff_hold = $&cdiff"
echo "qvar_hold = $&qdiff"

let vset = supply-0.3
alter vcontrol dc = $&vset
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let cdiff = imag(y)/omega*1e15
let qdiff = imag(y)/real(y)
echo "cvar_ff_high = $&cdiff"
echo "qvar_high = $&qdiff"
.endc
.end
