# Pattern logic flow

The pattern logic (`sawdex_pattern` in rtl/) is taken from SystemVerilog to a routed block by the stock OpenROAD flow (ORFS) for ihp-sg13g2. `benches/flow.py` runs the flow's stages one by one with 2 cores and prints each stage's time. It then times the routed design in OpenROAD at the slow and the fast corner and counts what is left to fix. The flow reads `flow/config.mk` and `flow/constraint.sdc`, and the tree hook and routing setup beside them.

## Running the flow

You need make, yosys and openroad on the path, and `FLOW_HOME` set to the ORFS `flow` folder. From the project's root:

```
python3 benches/flow.py
```

The run takes place in `$SIGNOFF_DIR` when that is set, otherwise in `build/flow/`. The script empties the flow's folders there (logs, objects, reports, results) and copies rtl/*.sv into `rtl/` of the work folder, so every stage is redone on one version of the RTL. Make runs with `-f $FLOW_HOME/Makefile` from the work folder instead of `-C $FLOW_HOME`, because the final stage's extraction writes a `.totCap` file into make's working folder. Nothing is written below `$FLOW_HOME`.

The last three lines of the output are read by the sign-off as `flow.violations`, `flow.setup_slack_ns` and `flow.hold_slack_ns`. The script exits non-zero, without these lines, when a stage fails, a report or a figure is missing, a figure is not a number, the SPEF leaves a signal driver unannotated or a file in flow/ changes during the run. Each stage's make output is kept as `make_STAGE.log` in the work folder, and the timing session as `measure.log`.

## Constraints

| Item | Value | Reason |
|---|---|---|
| clk | 2.0 ns | 500 MHz word clock |
| Input delay (rx_word, rst, prbs15, clear_errors) | 0.1 ns min, 0.5 ns max | clock to output and wire of the deserialiser's register |
| Output delay (tx_word and the status outputs) | 0.05 ns min, 0.5 ns max | setup, hold and wire of the serialiser's load register |
| Input drive | sg13g2_buf_4 | |
| Output load | 10 fF | |
| Derate | 0.95 early, 1.05 late | on cells and nets, in the flow and in the measurement |

The serialiser and the deserialiser sit on the same clock tree as this block. Before the tree is built, the port delays count from the clock port. Afterwards they count from the clock pin of the register that drives tx_word[0] (`-reference_pin`), which holds at either corner. The flow skips the timing repair of its clock tree stage, and `flow/post_cts.tcl` reads the SDC again with `::clock_tree_built` set before it repairs. No clock uncertainty is set.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | rtl/ is SystemVerilog with a package |
| CORNERS | slow fast | the flow repairs only the corners it is given |
| SLOW_LIB_FILES, FAST_LIB_FILES | 1.08 V 125 C, 1.32 V -40 C | synthesis maps at typical (1.20 V 25 C) |
| CORE_UTILIZATION, PLACE_DENSITY | 55 %, 0.70 | a 400 um square die |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 holds on clock nets |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port delays from the built tree |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns each | |
| MAKE_TRACKS | flow/make_tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | 0.3 of every layer reserved, 0.5 of Metal2 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |

The platform's fill list holds sg13g2_decap_4 and sg13g2_decap_8, whose Metal1 covers much of the cell. The filler step runs after detailed routing, so the router never sees that metal. The decap cells were left out from the start, and a run with them was not made.

## Results

Run of `python3 benches/flow.py` on the present rtl/, in `build/flow/`, with 2 cores.

| Figure | Value |
|---|---|
| setup slack, slow | 0.209 ns |
| setup slack, fast | 1.152 ns |
| hold slack, slow | 0.232 ns |
| hold slack, fast | 0.131 ns |
| violations | 0 |
| instances | 5,036 (938 registers, 210 clock buffers, 413 repair buffers) |
| die | 400 um by 400 um |
| clock skew | 62 ps setup, 123 ps hold |
| wire length | 96,458 um |

| Stage | Wall clock |
|---|---|
| synth | 11 s |
| floorplan | 11 s |
| place | 27 s |
| cts | 10 s |
| route | 317 s (global 46 s, detailed 264 s) |
| finish | 23 s |
| whole flow | 398 s on 2 cores (about 7 min, 11 min of CPU) |

The timing session adds a few seconds (402 s for the whole script). An earlier run with the same flow settings took 414 s. The slow corner's worst setup path runs from the register mode15 through two repair buffers and five cells to transmit.prbs.data[10].

### Violations

The count is the sum of:

| Check | Source |
|---|---|
| detailed-route DRC | the router's 5_route_drc.rpt, checked against its metric |
| antenna | check_antennas on 6_final.odb |
| max slew, max capacitance, max fanout | OpenSTA at both corners with the final SPEF, the Liberty's limits |

The slacks are read in one OpenROAD session with both corners, on 6_final.odb with the flow's own extraction (6_final.spef) and with `flow/constraint.sdc`. One SPEF serves both corners, because the flow extracts once with the platform's nominal rules. The dummy clock loads (clkload*) have open outputs and no parasitics, and they are the only unannotated drivers allowed.

## Traps met

**The platform's tracks.** With the platform's make_tracks.tcl and fastroute.tcl (layer adjustment 0.05), routing took 1,190 s (pin access 185 s, detailed routing 769 s). The platform gives each layer a single pitch in both directions, alternating 0.48 um and 0.42 um, so each layer misses the cell grid in one direction. With pitches of 0.48 um in x and 0.42 um in y on every layer and a layer adjustment of 0.3, routing took 380 s.

**A crowded Metal2.** Metal2 then carried 57 mm of wire against 2 mm on Metal4, and the detailed router began with 1,164 violations, most of them on Metal2. Reserving half of Metal2 in global routing moved 4 mm onto Metal4, cut the first count to 973, and the route stage took 317 s to 333 s in three runs instead of 380 s.

**Floorplan.** Before the Metal2 change, the route stage took 380 s at 55 % utilisation, 478 s at 45 % (with 0.096 ns of setup slack) and 411 s at 65 %. 55 % was kept.

**RTL edited during a run.** The first run on the real RTL took 937 s, of which 509 s went to the finish stage. rtl/ had changed in the meantime, and make redid every stage from synthesis inside `make finish`. The flow now reads a copy of the RTL made at the start.

**The clock among the inputs.** `all_inputs -no_clocks` returned clk as well while no clock was defined yet, and every input delay on clk raised STA-0441. The SDC creates the clock first.

**A slow-corner miss in an earlier RTL.** The first version of rtl/ missed setup at the slow corner by 0.79 ns, from align.word[11] to a decoder register through 8 logic cells and 4 buffers (3.20 ns arrival against 2.41 ns required). The version timed above meets it.

## Trial on the flow's example

The setup was first tried on the flow's gcd example in a folder under /tmp. At 2.0 ns, repair in global routing found 47 endpoints short by up to 1.7 ns at the slow corner, and the incremental global route then stopped with GRT-0116 (congestion). At 3.0 ns the example ran through in 152 s with no DRC or antenna violation, still 0.48 ns short of setup at the slow corner with the derate.
