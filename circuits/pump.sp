* pump
.subckt pump up upb dn dnb enable hold vhold ibias out vc1 vdd vss

* gate the steering signals with enable
* Both output switches start from a NAND2 on the true pulse, so that both pulse widths are
* distorted alike. A NOR2 on dnb made the down pulse about 30 ps narrower than the up pulse,
* and the loop locked that far early.
xenable_inv enable_b enable vdd vss sg13g2_inv_1
xup_gate up_gated_b up enable vdd vss sg13g2_nand2_2
xdn_gate dn_gated_b dn enable vdd vss sg13g2_nand2_1
xup_dummy_gate up_dummy_b upb enable_b vdd vss sg13g2_nor2_2
xdn_dummy_gate dn_dummy_b dnb enable_b vdd vss sg13g2_nor2_1

* drive the output switches
* inv_16 drives the 80u PMOS gates and inv_4 the 20u NMOS gates, a fan-out near four, and the up
* chain starts from a NAND2_2 and an inv_8 to carry that load. The down chain has two inverters
* more than polarity needs, which lines its edges up with the up chain within about 15 ps at every
* corner. Each edge of a skewed pair puts 20 to 25 fC on VCTRL, and the two did not cancel within
* 10 ps of static phase at fast and hot once the up switches had doubled.
xup_out_drive1 up_gated up_gated_b vdd vss sg13g2_inv_8
xup_out_drive2 up_off up_gated vdd vss sg13g2_inv_16
xdn_out_drive1 dn_gated dn_gated_b vdd vss sg13g2_inv_4
xdn_out_drive2 dn_delayed dn_gated vdd vss sg13g2_inv_4
xdn_out_drive3 dn_on dn_delayed vdd vss sg13g2_inv_4

* drive the dummy switches
xup_dummy_drive1 up_dummy up_dummy_b vdd vss sg13g2_inv_8
xup_dummy_drive2 up_on up_dummy vdd vss sg13g2_inv_16
xdn_dummy_drive1 dn_dummy dn_dummy_b vdd vss sg13g2_inv_4
xdn_dummy_drive2 dn_dummy_delayed dn_dummy vdd vss sg13g2_inv_4
xdn_dummy_drive3 dn_off dn_dummy_delayed vdd vss sg13g2_inv_4

* reference unit, holds the ibias port at 100 uA
* The reference runs through a cascode of its own, so its drain sits where the sources' drains sit
* and every copy is exact.
* w=240u l=1u per unit saturates at the 0.2 V that the cascode leaves it
xref_source ref_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xref_cascode ibias cascode_p ref_drain vdd sg13_lv_pmos w=32u l=0.5u ng=4

* up source, ten reference units for 1.0 mA
xup_source1 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source2 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source3 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source4 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source5 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source6 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source7 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source8 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source9 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xup_source10 up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24

* up cascode
* The cascodes hold each half's current as VCTRL moves. With the trim fixed at VHOLD, that is what
* keeps the halves matched at every lock point.
* l=0.5u for gain at the 0.15 V left to it at slow and 0.7 V, w=320u for that saturation voltage
xup_cascode source_p cascode_p up_drain vdd sg13_lv_pmos w=320u l=0.5u ng=32

* copy the reference into the down diode, both through cascodes as the halves
xdown_copy down_copy_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xdown_copy_cascode bias_n cascode_p down_copy_drain vdd sg13_lv_pmos w=32u l=0.5u ng=4
* w=40u l=1u per 100 uA unit saturates at 0.2 V, in 4u fingers as the replica's sinks
xdown_diode down_ref_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_ref_cascode bias_n cascode_n down_ref_drain vss sg13_lv_nmos w=4u l=0.25u

* down sink, eight fixed units and two trimmed units for a 20% trim range
* Mirror mismatch is trimmed out with the rest, so these sizes are set by headroom.
xdown_sink1 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink2 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink3 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink4 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink5 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink6 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink7 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_sink8 down_drain bias_n vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_trim1 down_drain trim vss vss sg13_lv_nmos w=40u l=1u ng=10
xdown_trim2 down_drain trim vss vss sg13_lv_nmos w=40u l=1u ng=10

* down cascode
* l=0.25u, the NMOS keeps enough gain there with less capacitance on the switch node
xdown_cascode source_n cascode_n down_drain vss sg13_lv_nmos w=40u l=0.25u ng=8

* cascode gates
* Each gate sits 20 uA times about 10 kOhm beyond a diode at its cascode's current density, so the
* sources keep about 0.22 V and the sinks 0.2 V at every corner. The bias current scales inversely
* with the rppd sheet, so these drops hold over the resistor corners too.
xcascode_p_diode cascode_p_top cascode_p_top vdd vdd sg13_lv_pmos w=6.4u l=0.5u
xcascode_p_res cascode_p_top cascode_p vss rppd w=1u l=44u
xcascode_p_sink cascode_p bias_n vss vss sg13_lv_nmos w=8u l=1u ng=2
xcascode_n_source cascode_n ibias vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xcascode_n_res cascode_n cascode_n_bottom vss rppd w=1u l=38u
xcascode_n_diode cascode_n_bottom cascode_n_bottom vss vss sg13_lv_nmos w=0.8u l=0.25u

* steering switches, l=0.13u for speed
* w=80u keeps the up switch drop near 80 mV at slow, which the cascode needs for its headroom
xup_out out up_off source_p vdd sg13_lv_pmos w=80u l=0.13u ng=16
xup_dummy dummy up_on source_p vdd sg13_lv_pmos w=80u l=0.13u ng=16
xdown_out out dn_on source_n vss sg13_lv_nmos w=20u l=0.13u ng=4
xdown_dummy dummy dn_off source_n vss sg13_lv_nmos w=20u l=0.13u ng=4

* dummy node follower
* A two-stage follower holds the dummy node at out, so a half that is steered away from out keeps
* the same drain voltage. Its class-A output sinks 1.4 mA at rest, so it takes either half's whole
* current through the one-sided part of a pulse. The 1 pF reservoir covers the first nanosecond.
* The follower has a bias diode of its own, so that the dummy node's steps stay off the down sinks.
xfollow_bias_copy follow_bias ibias vdd vdd sg13_lv_pmos w=48u l=1u ng=6
xfollow_bias_diode follow_bias follow_bias vss vss sg13_lv_nmos w=4u l=1u
* 40 uA tail and 0.4 pF Miller capacitor, about 200 MHz of unity gain
xfollow_tail follow_tail follow_bias vss vss sg13_lv_nmos w=8u l=1u ng=2
* weak inversion pair, it follows down to 0.45 V
xfollow_in_fb follow_mirror dummy follow_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
xfollow_in_ref follow_stage out follow_tail vss sg13_lv_nmos w=20u l=0.5u ng=4
* w=8u puts the mirror near the output gate's voltage, so the offset stays within 3 mV
xfollow_load_diode follow_mirror follow_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u
xfollow_load follow_stage follow_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u
* w=240u sources 2.4 mA with its gate 0.55 V below vdd at slow
xfollow_source dummy follow_stage vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
* seventy bias units, 1.4 mA at typ, above the whole up current at every corner
xfollow_sink dummy follow_bias vss vss sg13_lv_nmos w=280u l=1u ng=56
xfollow_miller follow_stage follow_zero cap_cmim w=16.3u l=16.3u
xfollow_zero follow_zero dummy vss rppd w=2u l=3.8u
xdummy_cap dummy vss cap_cmim w=25.8u l=25.8u

* replica branch, a tenth of each half with its switches held on
xreplica_source replica_up_drain ibias vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xreplica_up_cascode replica_p cascode_p replica_up_drain vdd sg13_lv_pmos w=32u l=0.5u ng=4
xreplica_up replica vss replica_p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xreplica_down replica vdd replica_n vss sg13_lv_nmos w=2u l=0.13u
xreplica_down_cascode replica_n cascode_n replica_down_drain vss sg13_lv_nmos w=4u l=0.25u
xreplica_sink replica_down_drain bias_n vss vss sg13_lv_nmos w=32u l=1u ng=8
xreplica_trim replica_down_drain trim vss vss sg13_lv_nmos w=8u l=1u ng=2

* 5 kOhm to VHOLD sets the replica's gain, 5 mV for each microampere of mismatch, and carries
* no current once the halves match.
xreplica_load replica vhold vss rppd w=1u l=19u

* The replica amplifier servos the trimmed sink units until the replica sits at VHOLD, so the down
* current equals the up current there. The replica is held at VHOLD rather than at VCTRL, so that
* no move of VCTRL reaches the trim gate: matched at VCTRL, the trim lagged each step of VCTRL and
* the pump kept up to 3 fC a cycle of memory at slow. The bank search leaves VCTRL at VHOLD, and
* the cascodes keep the match over the lock points.

* amplifier bias, 1 uA from the reference
xamp_copy amp_bias ibias vdd vdd sg13_lv_pmos w=3u l=2.5u ng=3
xamp_diode amp_bias amp_bias vss vss sg13_lv_nmos w=1u l=2u
xamp_tail tail amp_bias vss vss sg13_lv_nmos w=1u l=2u

* cascode gate, 5 uA through about 60 kOhm holds the folding nodes 0.3 V below vdd
xcascode_sink cascode_gate amp_bias vss vss sg13_lv_nmos w=5u l=2u
xcascode_diode cascode_gate cascode_gate cascode_top vdd sg13_lv_pmos w=10u l=1u
xcascode_res vdd cascode_top vss rppd w=0.5u l=77u

* folded cascode stage, weak inversion input pair for a 0.3 V input floor
xamp_in_p fold_p replica tail vss sg13_lv_nmos w=10u l=1u
xamp_in_n fold_n vhold tail vss sg13_lv_nmos w=10u l=1u
xamp_top_p fold_p ibias vdd vdd sg13_lv_pmos w=3u l=2.5u ng=3
xamp_top_n fold_n ibias vdd vdd sg13_lv_pmos w=3u l=2.5u ng=3
xamp_cascode_p mirror cascode_gate fold_p vdd sg13_lv_pmos w=1u l=1u
xamp_cascode_n trim cascode_gate fold_n vdd sg13_lv_pmos w=1u l=1u
xamp_mirror_in mirror mirror vss vss sg13_lv_nmos w=1u l=2u
xamp_mirror_out trim mirror vss vss sg13_lv_nmos w=1u l=2u

* trim gate, 10 pF sets the trim loop's crossover near 100 kHz
xtrim_cap trim vss cap_cmim w=81.6u l=81.6u

* hold switches to the hold voltage
* NMOS 20u carries the settling of C1, the PMOS has little overdrive at mid supply
xhold_inv hold_b hold vdd vss sg13g2_inv_1
xhold_out_n out hold vhold vss sg13_lv_nmos w=10u l=0.13u ng=2
xhold_out_p out hold_b vhold vdd sg13_lv_pmos w=20u l=0.13u ng=4
xhold_c1_n vc1 hold vhold vss sg13_lv_nmos w=20u l=0.13u ng=4
xhold_c1_p vc1 hold_b vhold vdd sg13_lv_pmos w=20u l=0.13u ng=4

.ends pump
