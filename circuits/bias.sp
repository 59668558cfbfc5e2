* bias
.subckt bias vdd vss enable ibias_pump ibias_vco vhold vvar

xenable_inv enable_b enable vdd vss sg13g2_inv_1

* beta multiplier, 5 uA
* w=4u l=2u units keep the pair in weak inversion, 4:1 ratio
xbeta_p_diode beta_p beta_p vdd vdd sg13_lv_pmos w=4u l=2u
xbeta_p_copy beta_n beta_p vdd vdd sg13_lv_pmos w=4u l=2u
xbeta_n_diode beta_n beta_n vss vss sg13_lv_nmos w=4u l=2u
xbeta_n_wide1 beta_p beta_n beta_r vss sg13_lv_nmos w=4u l=2u
xbeta_n_wide2 beta_p beta_n beta_r vss sg13_lv_nmos w=4u l=2u
xbeta_n_wide3 beta_p beta_n beta_r vss sg13_lv_nmos w=4u l=2u
xbeta_n_wide4 beta_p beta_n beta_r vss sg13_lv_nmos w=4u l=2u
* 18 kOhm sets 5 uA from the 4:1 gate-source difference
xbeta_res beta_r vss vss rppd w=1u l=66u

* start the beta multiplier
* The start-up inverter is a long weak PMOS so that it lets go once beta_n rises.
xstart_pull_up start enable_b vdd vdd sg13_lv_pmos w=0.5u l=10u
xstart_sense start beta_n vss vss sg13_lv_nmos w=2u l=0.5u
xstart_clear start enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xstart_inject beta_p start beta_n vss sg13_lv_nmos w=1u l=0.5u

* turn the core off when disabled
xoff_beta_p beta_p enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_beta_n beta_n enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* oscillator bias sink, ten units for 50 uA
xvco_sink1 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink2 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink3 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink4 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink5 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink6 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink7 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink8 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink9 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u
xvco_sink10 ibias_vco beta_n vss vss sg13_lv_nmos w=4u l=2u

* hold reference divider, two equal rppd of about 60 kOhm
xdivider_top_switch divider_top enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xdivider_top divider_top hold_ref vss rppd w=0.5u l=96u
xdivider_bottom hold_ref divider_bottom vss rppd w=0.5u l=96u
xdivider_bottom_switch divider_bottom enable vss vss sg13_lv_nmos w=2u l=0.13u

* hold buffer replicas, 5 uA each, wide for weak inversion headroom
xhold_n_source hold_gate_n beta_p vdd vdd sg13_lv_pmos w=4u l=2u
xhold_n_replica hold_gate_n hold_gate_n hold_ref vss sg13_lv_nmos w=8u l=0.5u
xhold_p_replica hold_gate_p hold_gate_p hold_ref hold_ref sg13_lv_pmos w=16u l=0.5u
xhold_p_sink hold_gate_p beta_n vss vss sg13_lv_nmos w=4u l=2u

* The hold output is a class AB follower pair ten times the replicas, 50 uA at rest. It sources
* and sinks milliamps when the pump's hold switches connect a charged C1.
xhold_n_out1 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out2 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out3 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out4 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out5 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out6 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out7 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out8 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out9 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_n_out10 vdd hold_gate_n vhold vss sg13_lv_nmos w=8u l=0.5u
xhold_p_out1 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out2 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out3 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out4 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out5 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out6 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out7 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out8 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out9 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u
xhold_p_out10 vss hold_gate_p vhold vhold sg13_lv_pmos w=16u l=0.5u

* Park both follower gates low when disabled. No current flows while the NMOS half is off, and at
* enable the PMOS gates only rise 0.2 V, so the sinking half is ready before the sourcing half.
xoff_hold_n hold_gate_n enable_b vss vss sg13_lv_nmos w=1u l=0.13u
xoff_hold_p hold_gate_p enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* pump reference, half of vdd across five filter resistor units
xref_res1 vdd ref_r1 vss rppd w=2u l=9.04u
xref_res2 ref_r1 ref_r2 vss rppd w=2u l=9.04u
xref_res3 ref_r2 ref_r3 vss rppd w=2u l=9.04u
xref_res4 ref_r3 ref_r4 vss rppd w=2u l=9.04u
xref_res5 ref_r4 ref_node vss rppd w=2u l=9.04u
* w=10u l=2u pair, drains both near vdd/2
xref_sink ref_node ref_gate vss vss sg13_lv_nmos w=10u l=2u ng=2
xpump_sink ibias_pump ref_gate vss vss sg13_lv_nmos w=10u l=2u ng=2

* reference amplifier, 5 uA tail
xref_tail ref_tail beta_n vss vss sg13_lv_nmos w=4u l=2u
xref_in_node ref_mirror ref_node ref_tail vss sg13_lv_nmos w=4u l=1u
xref_in_hold ref_gate hold_ref ref_tail vss sg13_lv_nmos w=4u l=1u
xref_load_diode ref_mirror ref_mirror vdd vdd sg13_lv_pmos w=2u l=1u
xref_load ref_gate ref_mirror vdd vdd sg13_lv_pmos w=2u l=1u
* 0.5 pF dominant pole on the sink gates
xref_comp ref_gate vss cap_cmim w=18.2u l=18.2u
xoff_ref ref_gate enable_b vss vss sg13_lv_nmos w=1u l=0.13u

* varactor gate bias, replica of one varactor finger at 10 uA
* Ten times the first cut's 1 uA, because at 1 uA the tank's swing put the steepest
* tuning 0.1 V below VHOLD; at 10 uA it sits within 40 mV of VHOLD at every corner.
xvar_source vvar beta_p vdd vdd sg13_lv_pmos w=10u l=2.5u ng=10
xvar_replica vvar vvar vhold vss sg13_lv_nmos w=2u l=0.25u rfmode=1

* The replica alone charges the varactor's gate network at 10 uA, which takes hundreds of ns. Four
* fingers sense vvar, and their current is folded to a vss-referred node against 0.8 of their
* nominal current, so a pull-up is on while vvar is more than about 10 mV low.
xboost_replica1 boost_fold vvar vhold vss sg13_lv_nmos w=2u l=0.25u rfmode=1
xboost_replica2 boost_fold vvar vhold vss sg13_lv_nmos w=2u l=0.25u rfmode=1
xboost_replica3 boost_fold vvar vhold vss sg13_lv_nmos w=2u l=0.25u rfmode=1
xboost_replica4 boost_fold vvar vhold vss sg13_lv_nmos w=2u l=0.25u rfmode=1
* wide diode, keeps the sense fingers 0.15 V above vhold
xboost_diode boost_fold boost_fold vdd vdd sg13_lv_pmos w=8u l=0.5u
xboost_mirror boost_gate boost_fold vdd vdd sg13_lv_pmos w=8u l=0.5u
* 32 uA threshold
xboost_threshold boost_gate beta_n vss vss sg13_lv_nmos w=25.6u l=2u ng=10
* about 40 uA when on, weak enough to limit the overshoot
xboost_pull vvar boost_gate vdd vdd sg13_lv_pmos w=1u l=0.5u
xoff_boost_gate boost_gate enable vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias
