* varactor
.subckt varactor outp outn vctrl vvar vss

* coupling to the tank, about five times the varactor half at VHOLD
xcouplep outp gatep cap_cmim w=30.5u l=30.5u
xcouplen outn gaten cap_cmim w=30.5u l=30.5u

* gate bias from the replica, well above the tank impedance
xbiasp gatep vvar vss rppd w=0.5u l=10u
xbiasn gaten vvar vss rppd w=0.5u l=10u
* Filter vvar here, because the replica node is high impedance and the second harmonic
* that the gates couple into it is rectified by the replica, pulling vvar down by 45 mV.
xfilter vvar vss cap_cmim w=25u l=25u

* Group the units in four instances of thirteen 2u fingers per half. The RF model
* loses Q as an instance grows (about 50 for one finger, 11 for thirteen), but each
* instance costs transient time and the varactor holds only a twentieth of the tank.
* 52 units of w=2u l=0.25u per half for about 100 MHz/V at VHOLD, channel on vctrl
xvarp0 vctrl gatep vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarp1 vctrl gatep vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarp2 vctrl gatep vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarp3 vctrl gatep vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarn0 vctrl gaten vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarn1 vctrl gaten vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarn2 vctrl gaten vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
xvarn3 vctrl gaten vctrl vss sg13_lv_nmos w=26u l=0.25u ng=13 rfmode=1
.ends varactor
