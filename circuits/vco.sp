* vco
.subckt vco outp outn classb_enable classc_enable ibias vdd vss

* reference input, 50 uA sunk by the bias block
xreference ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u
* copy of the reference into the NMOS reference diode
xcopy nreference ibias vdd vdd sg13_lv_pmos w=10u l=0.5u
xndiode nreference nreference vss vss sg13_lv_nmos w=4u l=0.5u

* tail reference diode, 50 uA
xtaildiode tailbias tailbias vdd vdd sg13_lv_pmos w=10u l=0.25u
xtailleg tailbias nreference vss vss sg13_lv_nmos w=4u l=0.5u

* split PMOS tails, 20 times the diode each
xtailp sourcep tailgatep vdd vdd sg13_lv_pmos w=200u l=0.25u ng=20
xtailn sourcen tailgaten vdd vdd sg13_lv_pmos w=200u l=0.25u ng=20
* tail bias, and feedback from the opposite output
xtailbiasp tailgatep tailbias vss rppd w=0.5u l=10u
xtailbiasn tailgaten tailbias vss rppd w=0.5u l=10u
xtailfeedp outn tailgatep cap_cmim w=6u l=6u
xtailfeedn outp tailgaten cap_cmim w=6u l=6u

* source degeneration of the PMOS pair
xdegenp sourcep vss cap_cmim w=25u l=25u
xdegenn sourcen vss cap_cmim w=25u l=25u

* PMOS class-C pair, gates coupled from the opposite output
xpairp outp gatepp sourcep vdd sg13_lv_pmos w=120u l=0.13u ng=24
xpairn outn gatepn sourcen vdd sg13_lv_pmos w=120u l=0.13u ng=24
xcouplepp outn gatepp cap_cmim w=24.5u l=24.5u
xcouplepn outp gatepn cap_cmim w=24.5u l=24.5u
xbiaspp gatepp pbias vss rppd w=0.5u l=10u
xbiaspn gatepn pbias vss rppd w=0.5u l=10u

* common-mode sense and divider for both pair biases
xsensep outp nbias vss rppd w=0.5u l=10u
xsensen outn nbias vss rppd w=0.5u l=10u
xdividetop nbias pbias vss rppd w=0.5u l=17.7u
xdividebottom pbias vss vss rppd w=0.5u l=28u


* NMOS class-C pair, gate bias from the common-mode divider
xpairnp outp gatenp commonc vss sg13_lv_nmos w=64u l=0.13u ng=16
xpairnn outn gatenn commonc vss sg13_lv_nmos w=64u l=0.13u ng=16
xcouplenp outn gatenp cap_cmim w=21.5u l=21.5u
xcouplenn outp gatenn cap_cmim w=21.5u l=21.5u
xbiasnp gatenp nbias vss rppd w=0.5u l=10u
xbiasnn gatenn nbias vss rppd w=0.5u l=10u
* class-C enable, a series switch that leaves the gate bias settled
xswitchc commonc classc_enable vss vss sg13_lv_nmos w=80u l=0.13u ng=16

* class-B start pair, its own tail and a series enable switch
xstartp outp outn commonb vss sg13_lv_nmos w=40u l=0.13u ng=8
xstartn outn outp commonb vss sg13_lv_nmos w=40u l=0.13u ng=8
xswitchb commonb classb_enable tailb vss sg13_lv_nmos w=40u l=0.13u ng=8
xtailb tailb nreference vss vss sg13_lv_nmos w=200u l=0.5u ng=50
.ends vco
