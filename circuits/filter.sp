* filter
.subckt filter out vc1 vss

* zero resistor, six 1.2 kOhm rppd units in series
* unit w=2u l=9.04u is shared with the pump reference resistor in bias
xr1 out r1 vss rppd w=2u l=9.04u
xr2 r1 r2 vss rppd w=2u l=9.04u
xr3 r2 r3 vss rppd w=2u l=9.04u
xr4 r3 r4 vss rppd w=2u l=9.04u
xr5 r4 r5 vss rppd w=2u l=9.04u
xr6 r5 vc1 vss rppd w=2u l=9.04u

* integrating capacitor, 24 units of 1.37 pF
xc1_1 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_2 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_3 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_4 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_5 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_6 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_7 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_8 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_9 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_10 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_11 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_12 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_13 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_14 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_15 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_16 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_17 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_18 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_19 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_20 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_21 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_22 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_23 vc1 vss cap_cmim w=30.2u l=30.2u
xc1_24 vc1 vss cap_cmim w=30.2u l=30.2u

* drawn part of the ripple capacitor, 0.25 pF
* The varactor, pump and switches already put about 0.77 pF on VCTRL. Halving the drawn part from
* 0.5 pF lifts the phase margin at fast from 54.7 to 56.4 degrees, for about 25% more ripple.
xc2 out vss cap_cmim w=12.8u l=12.8u

.ends filter
