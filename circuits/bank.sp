* bank
.subckt bank outp outn bank4 bank3 bank2 bank1 bank0 vdd vss

* bit inversion for the switch node bias
xinvert4 bankb4 bank4 vdd vss sg13g2_inv_1
xinvert3 bankb3 bank3 vdd vss sg13g2_inv_1
xinvert2 bankb2 bank2 vdd vss sg13g2_inv_1
xinvert1 bankb1 bank1 vdd vss sg13g2_inv_1
xinvert0 bankb0 bank0 vdd vss sg13g2_inv_1

* fixed part of the tank
* 1.3 pF centres the band between the slow and fast corners
xfixed outp outn cap_cmim w=29.5u l=29.5u

* bit 4, 16 unit pairs of 44 fF
xunit4p0 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n0 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p1 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n1 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p2 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n2 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p3 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n3 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p4 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n4 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p5 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n5 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p6 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n6 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p7 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n7 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p8 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n8 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p9 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n9 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p10 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n10 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p11 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n11 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p12 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n12 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p13 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n13 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p14 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n14 outn noden4 cap_cmim w=5.4u l=5.4u
xunit4p15 outp nodep4 cap_cmim w=5.4u l=5.4u
xunit4n15 outn noden4 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair, Q about 75 with all bits on and an off state near 8% of the on cap
xswitch4 nodep4 bank4 noden4 vss sg13_lv_nmos w=88u l=0.13u ng=16
* Bias the switch nodes to vdd when off, so the junctions stay reverse biased under the swing.
* 42 kOhm keeps the off-state Q near 300.
xbiasp4 nodep4 bankb4 vss rppd w=0.5u l=80u
xbiasn4 noden4 bankb4 vss rppd w=0.5u l=80u

* bit 3, 8 unit pairs
xunit3p0 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n0 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p1 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n1 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p2 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n2 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p3 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n3 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p4 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n4 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p5 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n5 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p6 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n6 outn noden3 cap_cmim w=5.4u l=5.4u
xunit3p7 outp nodep3 cap_cmim w=5.4u l=5.4u
xunit3n7 outn noden3 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch3 nodep3 bank3 noden3 vss sg13_lv_nmos w=44u l=0.13u ng=8
xbiasp3 nodep3 bankb3 vss rppd w=0.5u l=80u
xbiasn3 noden3 bankb3 vss rppd w=0.5u l=80u

* bit 2, 4 unit pairs
xunit2p0 outp nodep2 cap_cmim w=5.4u l=5.4u
xunit2n0 outn noden2 cap_cmim w=5.4u l=5.4u
xunit2p1 outp nodep2 cap_cmim w=5.4u l=5.4u
xunit2n1 outn noden2 cap_cmim w=5.4u l=5.4u
xunit2p2 outp nodep2 cap_cmim w=5.4u l=5.4u
xunit2n2 outn noden2 cap_cmim w=5.4u l=5.4u
xunit2p3 outp nodep2 cap_cmim w=5.4u l=5.4u
xunit2n3 outn noden2 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch2 nodep2 bank2 noden2 vss sg13_lv_nmos w=22u l=0.13u ng=4
xbiasp2 nodep2 bankb2 vss rppd w=0.5u l=80u
xbiasn2 noden2 bankb2 vss rppd w=0.5u l=80u

* bit 1, 2 unit pairs
xunit1p0 outp nodep1 cap_cmim w=5.4u l=5.4u
xunit1n0 outn noden1 cap_cmim w=5.4u l=5.4u
xunit1p1 outp nodep1 cap_cmim w=5.4u l=5.4u
xunit1n1 outn noden1 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch1 nodep1 bank1 noden1 vss sg13_lv_nmos w=11u l=0.13u ng=2
xbiasp1 nodep1 bankb1 vss rppd w=0.5u l=80u
xbiasn1 noden1 bankb1 vss rppd w=0.5u l=80u

* bit 0, 1 unit pair
xunit0p0 outp nodep0 cap_cmim w=5.4u l=5.4u
xunit0n0 outn noden0 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch0 nodep0 bank0 noden0 vss sg13_lv_nmos w=5.5u l=0.13u ng=1
xbiasp0 nodep0 bankb0 vss rppd w=0.5u l=80u
xbiasn0 noden0 bankb0 vss rppd w=0.5u l=80u
.ends bank
