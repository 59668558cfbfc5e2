* buffer
.subckt buffer inp inn out vdd vss

* couple input from tank
* 81 fF against about 19 fF at the gate keeps 80% of the swing
xcinp inp gatep cap_cmim w=7.35u l=7.35u
xcinn inn gaten cap_cmim w=7.35u l=7.35u

* bias gates
* divider near 0.74 vdd leaves the tail 0.2 V at slow
xrbtop vdd gbias vss rppd w=0.5u l=20u
xrbbot gbias vss vss rppd w=0.5u l=58u
* 15 kOhm into 100 fF puts the coupling corner near 110 MHz
xrgp gbias gatep vss rppd w=0.5u l=29u
xrgn gbias gaten vss rppd w=0.5u l=29u

* reference tail current, 70 to 115 uA over corners
xrref vdd nref vss rppd w=0.5u l=12u
xmref nref nref vss vss sg13_lv_nmos w=2u l=0.26u
* mirror ratio 5, wide for a small saturation voltage, 0.28 to 0.5 mA
xmtail tail nref vss vss sg13_lv_nmos w=10u l=0.26u ng=4

* switch pair
* 5 um offsets the Miller capacitance of the higher load gain, so the tank still sees about 14 fF
xmpp cmln gatep tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpn cmlp gaten tail vss sg13_lv_nmos w=5u l=0.13u ng=2

* loads, 2.7 kOhm for gain at slow and cold
xrlp vdd cmlp vss rppd w=1u l=10u
xrln vdd cmln vss rppd w=1u l=10u

* couple to inverter
xcac cmlp invin cap_cmim w=8u l=8u

* self-biased first inverter
* 30 kOhm feedback holds the input at the trip point
* At ss and -40 C the trip point sits near threshold, and a first stage that cannot swing its load
* rail to rail gives unequal edges that the taper turns into duty error. Drive a fanout of one.
xrfb invin stage1 vss rppd w=0.5u l=58u
xm1n stage1 invin vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm1p stage1 invin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3

* taper to output
xm2n stage2 stage1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2p stage2 stage1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3
xm3n stage3 stage2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xm3p stage3 stage2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4

* drive output
* sized for 300 fF of wire and the clock input at slow
* Split wide devices into fingers of 2 to 3 um, because one wide PMOS finger gives half the current.
xm4n out stage3 vss vss sg13_lv_nmos w=14u l=0.13u ng=6
xm4p out stage3 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=11
.ends buffer
