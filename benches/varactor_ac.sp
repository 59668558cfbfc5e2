* varactor AC bench: the varactor alone at 2.44 GHz, its gates at VVAR from the bias block
.include header.spice
.include cells.spice
.include stdcells.spice
.include bias.sp
.param vcm=0.55

* bias block enabled, as the loop decks wire it. Its pump and core reference sinks are held at vdd,
* where the pump's and the core's mirrors would hold them near.
vsupply vdd 0 {vdd}
xbias vdd 0 vdd 0 ibias_pump ibias_vco vhold vvar bias
vpump_load vdd ibias_pump 0
vcore_load vdd ibias_vco 0

* differential drive of the tank nodes at their rest voltage, 1 V between them
vdrivep outp 0 dc {vcm} ac 0.5
vdriven outn 0 dc {vcm} ac 0.5 180
vcontrol vctrl 0 {vdd/2}
xdut outp outn vctrl vvar 0 varactor

.control
let supply = @vsupply[dc]
op
* VHOLD is kept as a control variable, since the op plot's vectors go out of reach later
let vhold_set = v(vhold)
set vhold_level = "$&vhold_set"
echo "vhold_v = $&vhold_set"
let vvar_set = v(vvar)
echo "vvar_v = $&vvar_set"

* The admittance into outp for 1 V between the tank nodes, at both ends of the control window
* and at VHOLD. Every point solves its own operating point.
let vset = 0.3
alter vcontrol dc = $&vset
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let yre = real(y)
let yim = imag(y)
echo "yre_low = $&yre"
echo "yim_low = $&yim"

alter vcontrol dc = $vhold_level
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let yre = real(y)
let yim = imag(y)
echo "yre_hold = $&yre"
echo "yim_hold = $&yim"

let vset = supply - 0.3
alter vcontrol dc = $&vset
ac lin 1 2.44e9 2.44e9
let y = -i(vdrivep)
let yre = real(y)
let yim = imag(y)
echo "yre_high = $&yre"
echo "yim_high = $&yim"
.endc
.end
