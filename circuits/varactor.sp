* varactor
.subckt varactor outp outn vctrl vvar vss

* coupling to the tank, about five times the varactor half
xcouplep outp gatep cap_cmim w=34u l=34u
xcouplen outn gaten cap_cmim w=34u l=34u

* gate bias from the replica, well above the tank impedance
xbiasp gatep vvar vss rppd w=0.5u l=20u
xbiasn gaten vvar vss rppd w=0.5u l=20u

* Group the units in four instances of sixteen 2u fingers per half. The RF model
* loses Q as an instance grows (about 50 for one finger, 14 for sixteen), but each
* instance costs transient time and the varactor holds only a twentieth of the tank.
* 64 units of w=2u l=0.25u per half, channel on vctrl
xvarp0 vctrl gatep vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarp1 vctrl gatep vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarp2 vctrl gatep vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarp3 vctrl gatep vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarn0 vctrl gaten vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarn1 vctrl gaten vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarn2 vctrl gaten vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
xvarn3 vctrl gaten vctrl vss sg13_lv_nmos w=32u l=0.25u ng=16 rfmode=1
.ends varactor
