* bank
.subckt bank outp outn bank4 bank3 bank2 bank1 bank0 vdd vss

* Drive each switch gate from a kit buffer sized to its bit, so the gate crosses the
* switch's lossy half-on region in a small part of a cycle.
xdrive4 gate4 bank4 vdd vss sg13g2_buf_8
xdrive3 gate3 bank3 vdd vss sg13g2_buf_4
xdrive2 gate2 bank2 vdd vss sg13g2_buf_2
xdrive1 gate1 bank1 vdd vss sg13g2_buf_1
xdrive0 gate0 bank0 vdd vss sg13g2_buf_1

* bit inversion for the off-node bias
xinvert4 bankb4 bank4 vdd vss sg13g2_inv_1
xinvert3 bankb3 bank3 vdd vss sg13g2_inv_1
xinvert2 bankb2 bank2 vdd vss sg13g2_inv_1
xinvert1 bankb1 bank1 vdd vss sg13g2_inv_1
xinvert0 bankb0 bank0 vdd vss sg13g2_inv_1

* fixed part of the tank
* 1.12 pF centres the band of the drawn core, varactor and bank at VHOLD between fast_wcs and
* slow_bcs, where it sits lowest and highest, with equal margins to the fractional band's ends
xfixed outp outn cap_cmim w=27.25u l=27.25u

* Off nodes sit at vdd/2 from a divider of two equal rppd between the inverted bit and vss,
* fed to each node through 41 kOhm. With about 0.9 of the tank swing on them they stay within
* 0.2 to 1.1 V, so the junctions stay reverse biased, the switch stays off at gate 0 and no
* terminal pair exceeds vdd. The SG13G2 Process Specification gives the thin oxide for 1.2 V
* logic (section 1, General Information) and NMOS VGS up to 1.65 V at 125 C (section 2.1).
* The divider tap is a virtual ground for the differential swing, so only the node resistor
* sets the off-state Q and loads the node, which keeps the small bits binary.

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
xswitch4 nodep4 gate4 noden4 vss sg13_lv_nmos w=88u l=0.13u ng=16
* Pull the nodes down with the gate, because a switch that turns on while its nodes sit high
* passes through a lossy half-on state that can stop the class-C core. 1u per unit pair.
xpulldownp4 nodep4 gate4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpulldownn4 noden4 gate4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xdividetop4 bankb4 bias4 vss rppd w=0.5u l=80u
xdividebottom4 bias4 vss vss rppd w=0.5u l=80u
xbiasp4 nodep4 bias4 vss rppd w=0.5u l=80u
xbiasn4 noden4 bias4 vss rppd w=0.5u l=80u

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
xswitch3 nodep3 gate3 noden3 vss sg13_lv_nmos w=44u l=0.13u ng=8
xpulldownp3 nodep3 gate3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xpulldownn3 noden3 gate3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xdividetop3 bankb3 bias3 vss rppd w=0.5u l=80u
xdividebottom3 bias3 vss vss rppd w=0.5u l=80u
xbiasp3 nodep3 bias3 vss rppd w=0.5u l=80u
xbiasn3 noden3 bias3 vss rppd w=0.5u l=80u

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
xswitch2 nodep2 gate2 noden2 vss sg13_lv_nmos w=22u l=0.13u ng=4
xpulldownp2 nodep2 gate2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpulldownn2 noden2 gate2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdividetop2 bankb2 bias2 vss rppd w=0.5u l=80u
xdividebottom2 bias2 vss vss rppd w=0.5u l=80u
xbiasp2 nodep2 bias2 vss rppd w=0.5u l=80u
xbiasn2 noden2 bias2 vss rppd w=0.5u l=80u

* bit 1, 2 unit pairs
xunit1p0 outp nodep1 cap_cmim w=5.4u l=5.4u
xunit1n0 outn noden1 cap_cmim w=5.4u l=5.4u
xunit1p1 outp nodep1 cap_cmim w=5.4u l=5.4u
xunit1n1 outn noden1 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch1 nodep1 gate1 noden1 vss sg13_lv_nmos w=11u l=0.13u ng=2
xpulldownp1 nodep1 gate1 vss vss sg13_lv_nmos w=2u l=0.13u
xpulldownn1 noden1 gate1 vss vss sg13_lv_nmos w=2u l=0.13u
xdividetop1 bankb1 bias1 vss rppd w=0.5u l=80u
xdividebottom1 bias1 vss vss rppd w=0.5u l=80u
xbiasp1 nodep1 bias1 vss rppd w=0.5u l=80u
xbiasn1 noden1 bias1 vss rppd w=0.5u l=80u

* bit 0, 1 unit pair
xunit0p0 outp nodep0 cap_cmim w=5.4u l=5.4u
xunit0n0 outn noden0 cap_cmim w=5.4u l=5.4u
* 5.5u per unit pair
xswitch0 nodep0 gate0 noden0 vss sg13_lv_nmos w=5.5u l=0.13u ng=1
xpulldownp0 nodep0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u
xpulldownn0 noden0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u
xdividetop0 bankb0 bias0 vss rppd w=0.5u l=80u
xdividebottom0 bias0 vss vss rppd w=0.5u l=80u
xbiasp0 nodep0 bias0 vss rppd w=0.5u l=80u
xbiasn0 noden0 bias0 vss rppd w=0.5u l=80u
.ends bank
