* pfd
.subckt pfd ref fb up upb dn dnb phase_ok vdd vss

* detector flip-flops
xup_flop up_q up_qn ref vdd reset_b vdd vss sg13g2_dfrbp_1
xdown_flop down_q down_qn fb vdd reset_b vdd vss sg13g2_dfrbp_1

* clear both once both are set, through one inverter of delay
xreset_and both up_q down_q vdd vss sg13g2_and2_1
xreset_delay reset_b both vdd vss sg13g2_inv_1

* drive the pump switches from both flip-flop outputs
* Q_N switches about 35 ps ahead of Q, so its chain starts with the weaker inverter.
xup_drive1 up_int up_q vdd vss sg13g2_inv_2
xup_drive2 up up_int vdd vss sg13g2_inv_4
xupb_drive1 upb_int up_qn vdd vss sg13g2_inv_1
xupb_drive2 upb upb_int vdd vss sg13g2_inv_4
xdn_drive1 dn_int down_q vdd vss sg13g2_inv_2
xdn_drive2 dn dn_int vdd vss sg13g2_inv_4
xdnb_drive1 dnb_int down_qn vdd vss sg13g2_inv_1
xdnb_drive2 dnb dnb_int vdd vss sg13g2_inv_4

* delay both clocks past the overlap, three gates of about 0.35 ns at typ
* A fourth gate widened PHASE_OK to 2.0 ns at slow, which a loop 80 ppm off crosses in 1,600 cycles,
* longer than the lock count. Three give 1.04 ns at slow and 0.54 ns at fast.
xref_delay1 ref_d1 ref vdd vss sg13g2_dlygate4sd3_1
xref_delay2 ref_d2 ref_d1 vdd vss sg13g2_dlygate4sd3_1
xref_delay3 ref_late ref_d2 vdd vss sg13g2_dlygate4sd3_1
xfb_delay1 fb_d1 fb vdd vss sg13g2_dlygate4sd3_1
xfb_delay2 fb_d2 fb_d1 vdd vss sg13g2_dlygate4sd3_1
xfb_delay3 fb_late fb_d2 vdd vss sg13g2_dlygate4sd3_1

* sample each half on its own delayed clock
xup_sample up_seen up_seen_n ref_late up_q vdd vdd vss sg13g2_dfrbp_1
xdown_sample down_seen down_seen_n fb_late down_q vdd vdd vss sg13g2_dfrbp_1
xphase_ok phase_ok up_seen down_seen vdd vss sg13g2_nor2_1

.ends pfd
