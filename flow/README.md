# KELSO control logic flow

`flow/run.py` takes the control logic in `logic/kelso_ctrl.sv` through the stock OpenROAD flow
(OpenROAD-flow-scripts, in `$FLOW_HOME`) on the ihp-sg13g2 platform, from synthesis to a routed
layout. It then times the routed layout at the slow and fast corners and prints the figures that
the sign-off rows `flow_routing`, `flow_setup`, `flow_hold` and `flow_derate` judge.

## Running the flow

Run the script from the repository root:

```
.venv/bin/python flow/run.py
```

`make logic` runs it after the logic bench and the reset test. `FLOW_HOME` must name the flow's
folder, the one that holds its Makefile. The script empties `build/flow` and builds everything
there from source, so nothing from an earlier run is reused. It runs the flow's `route` target
with two threads (`NUM_CORES=2`), and then one OpenROAD session for each corner. Progress goes to
stderr and the figures go to stdout. The script exits with an error and prints no figure when a
tool is missing, a step fails or a report is missing or cannot be read.

| Output | Where |
|---|---|
| flow log | `build/flow/flow.log` |
| results, logs and reports of each stage | `build/flow/{results,logs,reports}/ihp-sg13g2/kelso_ctrl/base/` |
| routed layout | `build/flow/results/ihp-sg13g2/kelso_ctrl/base/5_route.odb` |
| timing report, SPEF and SDC as the timer holds it, for each corner | `build/flow/timing/{slow,fast}.{log,spef,sdc}` |

## Flow settings

`flow/config.mk` sets the design and the following settings. Synthesis reads the SystemVerilog
through `read_slang`, which is built into Yosys.

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow fast | repair sees the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty at once |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.1 ns | margin for the change from estimated to extracted wires |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.60 | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | timing is repaired after the SDC is read again with the tree built |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | Metal1 to Metal5 on pitches of 0.48 µm in x and 0.42 µm in y, the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment of 0.3 on Metal2 to Metal5 |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | decap cells placed after detailed routing short to the routes |

The kit's slow and fast Liberty lie outside the specification's slow (1.14 V, 105 °C) and fast
(1.26 V, -40 °C) corners, so they are the more pessimistic for setup and for hold.

## Constraints

`flow/kelso_ctrl.sdc` holds the constraints. Every port except the clocks is timed against REF.

| Item | Constraint |
|---|---|
| `ref_clock` | 12.5 ns (80 MHz) |
| `fb` | 5.0 ns, because FB reaches 190 MHz at N = 16 |
| clock uncertainty | 0.2 ns for setup, 0.05 ns for hold |
| inputs | 0.2 ns (min) to 3.0 ns (max) after REF, driven by `sg13g2_buf_4` |
| outputs | 0 ns (min) to 3.0 ns (max) after REF, with a load of 10 fF |
| derate | 0.95 early and 1.05 late, on every cell and net delay at both corners |
| Gray count into `gray_meta` | `set_max_delay -ignore_clock_latency 5.0` from the FB clock, with `set_false_path -hold` |
| `reset` into the FB counter | `set_max_delay -ignore_clock_latency 12.5`, with `set_false_path -hold` |

Port delays count from the mean REF arrival at the registers (`at_mean_arrival` from
`/opt/signoff/sdc.tcl`). Before the tree is built that is REF itself.

The Gray count is the only signal that crosses from FB to REF. It enters a two-stage synchroniser
(`gray_meta`, then `gray_sync`). Its bits are bounded to one FB period, the shorter of the two
periods, so that every bit of one count arrives before the next count changes. The bound starts at
the FB clock and not at the `fb_gray` registers, because synthesis merges the top Gray bit with
the top binary bit, which always holds the same value. The FB counter leaves reset without a
synchroniser, since only differences of its count are read. Its release is bounded to one REF
period, the clock that the port is timed against. The SDC stops with an error when it does not
find the 12 first-stage registers.

## Timing of the routed layout

`flow/timing.tcl` runs once for each corner with that corner's Liberty alone. It reads the routed
layout and the SDC with the tree built, extracts the wires with OpenRCX and the platform's rules,
and reads back the SPEF. It stops with an error when `check_setup` finds an unconstrained or
unclocked check. It then prints the worst paths, `report_worst_slack` for setup and hold, and the
`set_timing_derate` lines of the SDC that the timer writes back (`applied: ...`).

`flow/reports.py` turns the reports into figures. `route_violations` adds the detailed router's
last count of violations to the antenna check's last count of nets in violation. The slacks are
the worst over the two corners. `derate_pct` is the smallest early or late derate on cell and net
delays, of clock and data paths, at either corner. A missing report, a missing corner or a line
that cannot be read fails the run. Its tests are in `tests/test_flow.py`:

```
.venv/bin/python -m pytest -q tests/test_flow.py
```

## Figures

The last figures come from the extracted routed layout, in the run of `make logic` on the tree of
commit 4ba84d2 with this flow added. The same figures came from `signoff sim` of the flow bench at
typ on the same tree.

| Figure | Value | Where | Limit |
|---|---|---|---|
| `route_violations` | 0 | after detailed routing | at most 0 |
| `setup_slack_ns` | 2.1269 | slow, inside the FB counter (5 ns period) | at least 0 |
| `hold_slack_ns` | 0.0992 | fast, REF registers to the output ports | at least 0 |
| `derate_pct` | 5.00 | both corners | at least 5 |

The limits are the specification's. The routed block is 1,424 cells (203 flip-flops) on a core of
52,037 µm² at 44% utilization. The run took 187 s of wall time and 282 s of CPU on two threads,
of which detailed routing took about 110 s.

## Not done

- The flow stops at routing. The `finish` stage, the GDS and the KLayout DRC are not run, and the
  flow's `make lvs` fails as installed.
- The platform's OpenRCX rules have one corner, so the wires are extracted at nominal resistance
  and capacitance at both corners. The 5% net derate is the only spread on them.
