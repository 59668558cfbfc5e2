* bias
.subckt bias vdd vss enable vvar_bypass ibias_pump ibias_vco vhold vvar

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
* Take the oscillator reference, about 57 uA, from the same gate rather than from the beta
* multiplier, whose PTAT current fell to 34 uA at ss, 1.14 V and -40 C. The core needs at
* least 40 uA there to keep 0.25 V of amplitude at code 31.
xvco_sink ibias_vco ref_gate vss vss sg13_lv_nmos w=6u l=2u ng=2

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
* tuning 0.1 V below VHOLD.
xvar_sink1 var_mirror beta_n vss vss sg13_lv_nmos w=4u l=2u
xvar_sink2 var_mirror beta_n vss vss sg13_lv_nmos w=4u l=2u
* wide for weak inversion, so the source still gives about 8 uA with 60 mV across it
xvar_mirror var_mirror var_mirror vdd vdd sg13_lv_pmos w=40u l=1u ng=16
xvar_source var_replica var_mirror vdd vdd sg13_lv_pmos w=40u l=1u ng=16
xoff_var_mirror var_mirror enable vdd vdd sg13_lv_pmos w=1u l=0.13u
* The replica sits in an isolated p-well on vhold, as the varactor sits on vctrl. Without the
* body effect vvar is about 60 mV lower, which keeps it clear of the supply at ss and -40 C.
xvar_replica var_replica var_replica vhold vhold sg13_lv_nmos w=2u l=0.25u rfmode=1
xreplica_well vhold vdd vss isolbox w=12u l=8u

* filter vvar
* 330 kOhm into the 12.8 pF on vvar (the varactor's 7.4 pF filter and its gates' coupling
* capacitors) puts the corner near 38 kHz, far below the loop's 3 MHz, because the hold buffer's
* and beta multiplier's noise rides on vhold into the replica. A larger resistor turns the
* varactor gates' leakage into millivolts of offset that follow vctrl.
xvar_filter var_replica vvar vss rhigh w=0.5u l=112u
* about 200 Ohm, so the boost's milliamp reaches the 7.4 pF rather than the replica
xvar_bypass vvar bypass_gate var_replica vdd sg13_lv_pmos w=10u l=0.13u

* bypass the filter while the bias settles
* Kick the bypass gate low at enable and let it return to vdd through 1 MOhm and 1 pF, so the
* switch opens about 1 us later, once the replica has settled and the filter has only
* millivolts left to take.
xbypass_kick enable_b bypass_gate cap_cmim w=26u l=26u
xbypass_res bypass_gate vdd vss rhigh w=0.5u l=338u
* hold the bypass gate at vdd while disabled
xoff_bypass_gate bypass_gate enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold the bypass closed on the sequencer's port
* The class-B start pulls about 2 pC out of vvar's 12.8 pF, which the 330 kOhm filter would take
* about 4 us to return. The series enable switch keeps a held port from fighting the off switch.
xhold_bypass bypass_gate vvar_bypass hold_bypass_source vss sg13_lv_nmos w=1u l=0.13u
xhold_bypass_enable hold_bypass_source enable vss vss sg13_lv_nmos w=1u l=0.13u

* start-up boost for vvar
* Kick the boost gate low at enable and let it return to vdd through 75 ns of RC. The replica
* clamps the overshoot, and the boost is off in steady state, so no second loop regulates vvar.
xboost_kick enable_b boost_gate cap_cmim w=26u l=26u
xboost_res boost_gate vdd vss rppd w=0.5u l=140u
* about 1 mA at the start of the kick
xboost_pull var_replica boost_gate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8
* hold the boost gate at vdd while disabled, so the rising enable_b cannot lift it
xoff_boost_gate boost_gate enable vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias
