* varactor
.subckt varactor outp outn vctrl vvar vss

* coupling to the tank, about seven times the varactor half at VHOLD
* Well above the varactor, so that VCTRL drags the floating gates less and the tuning
* lags less near the loop's crossover.
xcouplep outp gatep cap_cmim w=40u l=40u
xcouplen outn gaten cap_cmim w=40u l=40u

* gate bias from the replica, well above the tank impedance
xbiasp gatep vvar vss rppd w=0.5u l=10u
xbiasn gaten vvar vss rppd w=0.5u l=10u
* Hold vvar with 7.4 pF. The replica node is high impedance, so the gates' second harmonic
* is rectified there (45 mV low with 0.9 pF), and the gates carry part of every VCTRL step
* into it, which adds lag to the tuning near the loop's crossover. The bias block's 330 kOhm
* filter works into this capacitor.
xfilter vvar vss cap_cmim w=70u l=70u

* Group the units in four instances of fifteen 2u fingers per half. The RF model
* loses Q as an instance grows (about 50 for one finger, 11 for thirteen), but each
* instance costs transient time and the varactor holds only a twentieth of the tank.
* 60 units of w=2u l=0.25u per half for about 100 MHz/V at VHOLD, channel on vctrl
* The units sit in an isolated p-well tied to vctrl, which takes out the body effect and
* lowers vvar by about 60 mV, so the replica keeps headroom at ss, 1.14 V and -40 C.
xvarp0 vctrl gatep vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarp1 vctrl gatep vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarp2 vctrl gatep vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarp3 vctrl gatep vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarn0 vctrl gaten vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarn1 vctrl gaten vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarn2 vctrl gaten vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1
xvarn3 vctrl gaten vctrl vctrl sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1

* isolated p-well under all eight instances, estimated at 30 by 20 um
* Its n-well ring is tied to vctrl as well. On vvar, the well junction coupled VCTRL into the
* gate bias and halved the frequency of the tuning's lag pair.
xwell vctrl vctrl vss isolbox w=30u l=20u
.ends varactor
