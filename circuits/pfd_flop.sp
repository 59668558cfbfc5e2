* pfd_flop
* The detector's flip-flop: a true single-phase flip-flop whose data input is tied high, with an
* active-high reset. A rising clk sets q; rst clears it and holds it clear. x is the master node,
* precharged while clk and rst are low; y is the slave node, which clk pulls low when x is high.
* qn is y itself, one stage ahead of q.
*
* The static phase error is the difference of the two halves' set and reset delays, so every
* device on those paths is about four times the area of the kit flip-flop's (0.42 to 1.12 um at
* 0.13 um) for a halved threshold spread, at the shortest length, since a longer one slows the
* stage as much as it narrows the spread.
.subckt pfd_flop q qn clk rst vdd vss

* master: precharge x high while clk and rst are both low, clear it on rst
* The precharge has all of the low clock phase to finish, so its stack is narrow and adds little
* load to the clock input.
xmaster_rst_p master_top rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xmaster_clk_p x clk master_top vdd sg13_lv_pmos w=1u l=0.13u
* on the reset path, wide for matching
xmaster_rst_n x rst vss vss sg13_lv_nmos w=2u l=0.13u

* slave: clk pulls y low through the stack when x is high; x low pulls y high again
* The stack is the set path's first stage, so both its devices are wide for matching.
xslave_x_n qn x slave_mid vss sg13_lv_nmos w=4u l=0.13u
xslave_clk_n slave_mid clk vss vss sg13_lv_nmos w=4u l=0.13u
* the reset path's second stage
xslave_p qn x vdd vdd sg13_lv_pmos w=4u l=0.13u

* output inverter: its PMOS is the set path's second stage, its NMOS the reset path's third
xout_p q qn vdd vdd sg13_lv_pmos w=4u l=0.13u
xout_n q qn vss vss sg13_lv_nmos w=2u l=0.13u

* Weak keeper on y, so that y holds through a long low clock or a long wait for the reset. It is
* long and narrow, so that the stack and the reset's PMOS overcome it in a few picoseconds.
xkeep_p qn q vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xkeep_n qn q vss vss sg13_lv_nmos w=0.3u l=0.5u

.ends pfd_flop
