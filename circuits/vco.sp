* vco
.subckt vco outp outn classb_enable classc_enable ibias vdd vss

* reference input
* diode for the 50 uA that the bias block sinks, long for matching
xreference ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u
* unit copy into the NMOS reference diode
xcopy nreference ibias vdd vdd sg13_lv_pmos w=10u l=0.5u
xndiode nreference nreference vss vss sg13_lv_nmos w=4u l=0.5u

* tail reference
* unit leg of 50 uA into the tail diode
xtaildiode tailbias tailbias vdd vdd sg13_lv_pmos w=10u l=0.25u
xtailleg tailbias nreference vss vss sg13_lv_nmos w=4u l=0.5u

* split PMOS tails
* 20 times the diode each, 1 mA a side, wide enough to sit near subthreshold
xtailp sourcep tailgatep vdd vdd sg13_lv_pmos w=200u l=0.25u ng=20
xtailn sourcen tailgaten vdd vdd sg13_lv_pmos w=200u l=0.25u ng=20
* bias resistors, 5 kOhm so the tail gates settle within a nanosecond
xtailbiasp tailgatep tailbias vss rppd w=0.5u l=10u
xtailbiasn tailgaten tailbias vss rppd w=0.5u l=10u
* feedback from the opposite output, about an eighth of the tail gate capacitance
xtailfeedp outn tailgatep cap_cmim w=6u l=6u
xtailfeedn outp tailgaten cap_cmim w=6u l=6u

* source degeneration
* 0.95 pF a side holds the PMOS sources through the current pulses
xdegenp sourcep vss cap_cmim w=25u l=25u
xdegenn sourcen vss cap_cmim w=25u l=25u

* PMOS class-C pair
* wide for headroom at the slow corner, where the stack is tightest
xpairp outp gatepp sourcep vdd sg13_lv_pmos w=120u l=0.13u ng=24
xpairn outn gatepn sourcen vdd sg13_lv_pmos w=120u l=0.13u ng=24
* coupling of about five times the gate capacitance
xcouplepp outn gatepp cap_cmim w=24.5u l=24.5u
xcouplepn outp gatepn cap_cmim w=24.5u l=24.5u
xbiaspp gatepp pbias vss rppd w=0.5u l=10u
xbiaspn gatepn pbias vss rppd w=0.5u l=10u

* common-mode sense and divider
* The divider sets the NMOS gates at 0.9 and the PMOS gates at 0.55 of the tank
* common mode. The NMOS pair then closes the common-mode loop against the PMOS tails.
xsensep outp nbias vss rppd w=0.5u l=10u
xsensen outn nbias vss rppd w=0.5u l=10u
xdividetop nbias pbias vss rppd w=0.5u l=17.7u
xdividebottom pbias vss vss rppd w=0.5u l=28u

* NMOS class-C pair
* wide, so its gate sits low in the slow corner's 1.14 V stack
xpairnp outp gatenp commonc vss sg13_lv_nmos w=64u l=0.13u ng=16
xpairnn outn gatenn commonc vss sg13_lv_nmos w=64u l=0.13u ng=16
* coupling of about five times the gate capacitance
xcouplenp outn gatenp cap_cmim w=21.5u l=21.5u
xcouplenn outp gatenn cap_cmim w=21.5u l=21.5u
xbiasnp gatenp nbias vss rppd w=0.5u l=10u
xbiasnn gatenn nbias vss rppd w=0.5u l=10u
* Enable with a series switch rather than by clearing the gates, because a cleared
* gate loads the divider and pushes the PMOS pair into triode during the class-B start.
xswitchc commonc classc_enable vss vss sg13_lv_nmos w=80u l=0.13u ng=16

* class-B start pair
* wide, so the common mode during the start lies near the class-C one and the
* varactor gates, which follow it through their coupling, are not disturbed
xstartp outp outn commonb vss sg13_lv_nmos w=96u l=0.13u ng=24
xstartn outn outp commonb vss sg13_lv_nmos w=96u l=0.13u ng=24
xswitchb commonb classb_enable tailb vss sg13_lv_nmos w=40u l=0.13u ng=8
* 2.5 mA, above the 2 mA of the PMOS tails, so it goes into triode and the
* class-B pair sets the common mode while the class-C pair is off
xtailb tailb nreference vss vss sg13_lv_nmos w=200u l=0.5u ng=50
.ends vco
