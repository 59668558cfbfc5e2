* pfd
.subckt pfd ref fb up upb dn dnb phase_ok vdd vss

* detector flip-flops, the project's own (pfd_flop), sized for matching
xup_flop up_q up_qn ref reset vdd vss pfd_flop
xdown_flop down_q down_qn fb reset vdd vss pfd_flop

* clear both once both are set
* The gate is common to both halves, so its own spread moves both pulses alike, and the kit's
* smallest AND serves. Its two stages and the flip-flops' three reset stages keep both pump halves
* on together for 0.22 ns at typ, 0.30 ns at slow and 0.16 ns at fast, against 0.40, 0.56 and
* 0.30 ns with the kit's flip-flops. The net charge stays linear in the phase error down to 1 ps at
* typ, slow and fast, so the shorter reset leaves no dead zone, and it shortens the time over which
* the mismatch of the pump's two currents makes static phase. A delay gate after the AND, which gave
* back the kit's overlap, left three times the spread at slow over ten seeds (design notes, The
* detector's own flip-flops).
xreset_and reset up_q down_q vdd vss sg13g2_and2_1

* drive the pump switches, two inverters a side from q and from qn
* qn is the flip-flop's slave node, one stage ahead of q, so the upb and dnb chains start with a
* narrower inverter that slows them by about that stage. Every device is twice the area of the
* kit inverters the detector used before, since these stages lie on both the set and reset paths.
xup_drive1_p up_int up_q vdd vdd sg13_lv_pmos w=4.48u l=0.13u
xup_drive1_n up_int up_q vss vss sg13_lv_nmos w=2.96u l=0.13u
xup_drive2_p up up_int vdd vdd sg13_lv_pmos w=8.96u l=0.13u
xup_drive2_n up up_int vss vss sg13_lv_nmos w=5.92u l=0.13u
xupb_drive1_p upb_int up_qn vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xupb_drive1_n upb_int up_qn vss vss sg13_lv_nmos w=1.48u l=0.13u
xupb_drive2_p upb upb_int vdd vdd sg13_lv_pmos w=8.96u l=0.13u
xupb_drive2_n upb upb_int vss vss sg13_lv_nmos w=5.92u l=0.13u
xdn_drive1_p dn_int down_q vdd vdd sg13_lv_pmos w=4.48u l=0.13u
xdn_drive1_n dn_int down_q vss vss sg13_lv_nmos w=2.96u l=0.13u
xdn_drive2_p dn dn_int vdd vdd sg13_lv_pmos w=8.96u l=0.13u
xdn_drive2_n dn dn_int vss vss sg13_lv_nmos w=5.92u l=0.13u
xdnb_drive1_p dnb_int down_qn vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xdnb_drive1_n dnb_int down_qn vss vss sg13_lv_nmos w=1.48u l=0.13u
xdnb_drive2_p dnb dnb_int vdd vdd sg13_lv_pmos w=8.96u l=0.13u
xdnb_drive2_n dnb dnb_int vss vss sg13_lv_nmos w=5.92u l=0.13u

* delay both clocks past the overlap, two gates of about 0.35 ns at typ
* A fourth gate widened PHASE_OK to 2.0 ns at slow, which a loop 80 ppm off crosses in 1,600 cycles,
* longer than the lock count. The project's flip-flops set and clear sooner than the kit's, and with
* three gates the window grew from 0.74 to about 1.3 ns at typ, so the third gate went as well.
xref_delay1 ref_d1 ref vdd vss sg13g2_dlygate4sd3_1
xref_delay2 ref_late ref_d1 vdd vss sg13g2_dlygate4sd3_1
xfb_delay1 fb_d1 fb vdd vss sg13g2_dlygate4sd3_1
xfb_delay2 fb_late fb_d1 vdd vss sg13g2_dlygate4sd3_1

* sample each half on its own delayed clock
xup_sample up_seen up_seen_n ref_late up_q vdd vdd vss sg13g2_dfrbp_1
xdown_sample down_seen down_seen_n fb_late down_q vdd vdd vss sg13g2_dfrbp_1
xphase_ok phase_ok up_seen down_seen vdd vss sg13g2_nor2_1

.ends pfd
