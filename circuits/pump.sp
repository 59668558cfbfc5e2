* pump
.subckt pump up upb dn dnb enable hold vhold ibias out vc1 vdd vss

* gate the steering signals with enable
* Both output switches start from a NAND2 on the true pulse, so that both pulse widths are
* distorted alike. A NOR2 on dnb made the down pulse about 30 ps narrower than the up pulse,
* and the loop locked that far early.
xenable_inv enable_b enable vdd vss sg13g2_inv_1
xup_gate up_gated_b up enable vdd vss sg13g2_nand2_1
xdn_gate dn_gated_b dn enable vdd vss sg13g2_nand2_1
xup_dummy_gate up_dummy_b upb enable_b vdd vss sg13g2_nor2_1
xdn_dummy_gate dn_dummy_b dnb enable_b vdd vss sg13g2_nor2_1

* drive the output switches
* inv_8 drives the 40u PMOS gates and inv_4 the 20u NMOS gates, a fan-out near four. The down
* chain has two inverters more than polarity needs, which lines its edges up with the up chain
* within about 10 ps at typ and keeps VCTRL from dipping at each reference edge.
xup_out_drive1 up_gated up_gated_b vdd vss sg13g2_inv_4
xup_out_drive2 up_off up_gated vdd vss sg13g2_inv_8
xdn_out_drive1 dn_gated dn_gated_b vdd vss sg13g2_inv_4
xdn_out_drive2 dn_delayed dn_gated vdd vss sg13g2_inv_4
xdn_out_drive3 dn_on dn_delayed vdd vss sg13g2_inv_4

* drive the dummy switches
xup_dummy_drive1 up_dummy up_dummy_b vdd vss sg13g2_inv_4
xup_dummy_drive2 up_on up_dummy vdd vss sg13g2_inv_8
xdn_dummy_drive1 dn_dummy dn_dummy_b vdd vss sg13g2_inv_4
xdn_dummy_drive2 dn_dummy_delayed dn_dummy vdd vss sg13g2_inv_4
xdn_dummy_drive3 dn_off dn_dummy_delayed vdd vss sg13g2_inv_4

* reference diode, holds the ibias port at 100 uA
* 0.1 V overdrive leaves headroom for the up source
xref_diode ibias ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* up source, ten reference units for 1.0 mA
xup_source1 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source2 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source3 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source4 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source5 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source6 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source7 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source8 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source9 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xup_source10 source_p ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* copy the reference into the down diode
xdown_copy bias_n ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4
* w=20u l=1u per 100 uA unit, low overdrive for the 0.3 V floor
xdown_diode bias_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4

* down sink, eight fixed units and two trimmed units for a 20% trim range
* Mirror mismatch is trimmed out with the rest, so these sizes are set by headroom.
xdown_sink1 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink2 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink3 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink4 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink5 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink6 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink7 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_sink8 source_n bias_n vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_trim1 source_n trim vss vss sg13_lv_nmos w=20u l=1u ng=4
xdown_trim2 source_n trim vss vss sg13_lv_nmos w=20u l=1u ng=4

* steering switches, l=0.13u for speed
* w=40u keeps the up switch drop near 70 mV at the top of the window, slow corner
xup_out out up_off source_p vdd sg13_lv_pmos w=40u l=0.13u ng=8
xup_dummy dummy up_on source_p vdd sg13_lv_pmos w=40u l=0.13u ng=8
xdown_out out dn_on source_n vss sg13_lv_nmos w=20u l=0.13u ng=4
xdown_dummy dummy dn_off source_n vss sg13_lv_nmos w=20u l=0.13u ng=4

* dummy node reservoir, 2 pF
xdummy_cap dummy vss cap_cmim w=36.5u l=36.5u

* The replica amplifier servos the trimmed sink unit until the dummy node sits at out with
* both currents in it, so the down current equals the up current at the present control voltage.
* It is slow on purpose: the dummy node is high impedance and is the second pole of the loop.

* amplifier bias, 1 uA from the reference
xamp_copy amp_bias ibias vdd vdd sg13_lv_pmos w=1u l=2.5u
xamp_diode amp_bias amp_bias vss vss sg13_lv_nmos w=1u l=2u
xamp_tail tail amp_bias vss vss sg13_lv_nmos w=1u l=2u

* cascode gate, 5 uA through about 60 kOhm holds the folding nodes 0.3 V below vdd
xcascode_sink cascode_gate amp_bias vss vss sg13_lv_nmos w=5u l=2u
xcascode_diode cascode_gate cascode_gate cascode_top vdd sg13_lv_pmos w=10u l=1u
xcascode_res vdd cascode_top vss rppd w=0.5u l=77u

* folded cascode stage, weak inversion input pair for a 0.3 V input floor
xamp_in_p fold_p dummy tail vss sg13_lv_nmos w=10u l=1u
xamp_in_n fold_n out tail vss sg13_lv_nmos w=10u l=1u
xamp_top_p fold_p ibias vdd vdd sg13_lv_pmos w=1u l=2.5u
xamp_top_n fold_n ibias vdd vdd sg13_lv_pmos w=1u l=2.5u
xamp_cascode_p mirror cascode_gate fold_p vdd sg13_lv_pmos w=1u l=1u
xamp_cascode_n trim cascode_gate fold_n vdd sg13_lv_pmos w=1u l=1u
xamp_mirror_in mirror mirror vss vss sg13_lv_nmos w=1u l=2u
xamp_mirror_out trim mirror vss vss sg13_lv_nmos w=1u l=2u

* trim gate, 3 pF sets the dominant pole
xtrim_cap trim vss cap_cmim w=44.7u l=44.7u

* hold switches to the hold voltage
* NMOS 20u carries the settling of C1, the PMOS has little overdrive at mid supply
xhold_inv hold_b hold vdd vss sg13g2_inv_1
xhold_out_n out hold vhold vss sg13_lv_nmos w=10u l=0.13u ng=2
xhold_out_p out hold_b vhold vdd sg13_lv_pmos w=20u l=0.13u ng=4
xhold_c1_n vc1 hold vhold vss sg13_lv_nmos w=20u l=0.13u ng=4
xhold_c1_p vc1 hold_b vhold vdd sg13_lv_pmos w=20u l=0.13u ng=4

.ends pump
