# SAWDEX datasheet

SAWDEX is a 10 Gb/s simultaneous-bidirectional front end for one chip-to-chip differential pin pair in IHP SG13G2 at 1.2 V. Both ends of a lane transmit and receive on the same two wires at once. Each end contains a CML driver with rppd back-termination, a transformer hybrid with resistive ratio arms that removes the end's own launch from what it receives, cmim AC coupling, a receive amplifier, two half-rate CML latch slicers and a bias cell. You supply a bias current, the data at 10 Gb/s and two half-rate clocks, and you get the received bits as two half-rate CML outputs.

```
  txp,txn -> tx_driver --N--Ra--+--A==========+-- line pin (ESD, pad) ==== line ==== far end
                          |     |   coil 1    |
                          +--Ra-+--B==========+-- Rbal, Cbal (replica of the pin)
                                    coil 2
       A+, B+, A-, B-  -> coupling (cmim, rppd to vcm) -> rx_amp -> slicer even (clkp) -> rxep, rxen
                                                                 -> slicer odd  (clkn) -> rxop, rxon
  ibias -> bias -> driver and slicer tails, constant-gm receive tails, receive common mode
```

The launch reaches the bridge nodes A and B alike, while a wave from the line reaches A alone, so the receive amplifier, which senses A against B, sees the far end's data and little of its own. The transmit core (txcore: the driver with the hybrid's resistors and capacitors) is drawn from the kit's PCells. The coils are a lumped model outside the core.

## Pins

The pins are those of the subcircuit `sawdex_end` in `cells/sawdex_end.sp`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply of the whole end |
| vss | supply | 0 V | ground and substrate |
| ibias | in | 100 uA into the pin | bias reference, from a current source to vdd |
| txp, txn | in | CML, vdd and vdd - 0.3 V, 20 ps edges | transmit data at 10 Gb/s, txp high sends a one |
| linep, linen | inout | 1.03 V at rest at tt, 400 mVppd differential launch | line pins, 100 ohm differential, with ESD diodes to both rails |
| clkp, clkn | in | rail to rail, 5 GHz, 25 ps edges from 10 to 90% | half-rate slicer clocks, complementary |
| rxep, rxen | out | CML, about 0.84 V of settled differential swing at ss_hot | even slicer, tracks while clkp is high and holds from its falling edge |
| rxop, rxon | out | CML, about 0.84 V of settled differential swing at ss_hot | odd slicer, tracks while clkn is high and holds from its falling edge |

A one sent by the far end is received as rxep above rxen (or rxop above rxon). The slicer outputs drive about 10 fF each in every bench, so you must buffer them before any long route. The rest level of the pins is the lane's operating point at tt with both drivers balanced, read in the model bench's step run. The slicer swing is the slicer bench's settled hold.

Before the first data bit, hold txp and txn at the same level, as the lane bench does at vdd - 0.15 V, or send DC-balanced code such as the pattern logic's start-up comma words (at least 32 after reset). The coupling capacitors then start at the mean of the data. If a driver holds one data state until the data start, that state reaches the far end's receive amplifier through the coupling capacitors as an offset that decays with their time constant, so the far end receives the first bits with errors while the capacitors settle. Any coupling with a corner of at most 50 MHz does the same.

## Bias and clocks

The bias cell takes 100 uA from a current source to vdd. It mirrors this current into the driver and slicer tails from the same finger, and it runs the receive tails from a constant-gm loop whose current follows the rppd sheet resistance, so the receive gain holds over the passive corners. The loop starts on its own once vdd passes about 0.6 V (bias_startup).

The two slicer clocks are complementary rail-to-rail square waves at half the bit rate, with 25 ps edges from 10 to 90%. You must place each clock's falling edge 15 ps after the eye centre at the slicer input, which is the phase of the largest inner opening there. A bit after a long run is taken earlier than a bit after a toggle, and 15 ps lies near the middle of the placements that decide every bit at the slow corners. With the edge 10 ps earlier or later the lane still makes no error at any corner (`make placement`, transistor lane with txcore extracted); 20 ps later it makes one error at ss_cold. The benches place the clocks from the lane's own eye centres in place of clock recovery, which the IP does not contain. Every bench feeds clocks and data through 50 ohm, the data with 20 ps edges.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 100 | C |
| bit rate | | 10 | | Gb/s |
| line | | 10 cm, 100 ohm differential, about 1.9 dB of loss at 5 GHz | | |
| bias current | | 100 | | uA |

The sign-off corners are tt (1.20 V, 27 C, typical passives), ss_hot (ss, 1.08 V, 100 C, wcs passives), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_cold (ff, 1.32 V, 0 C, bcs passives).

## Results

Every row is judged by `signoff run signoff/sawdex.toml` at the corners given. The view column says whether txcore's extraction is in the run (every other block is its schematic with estimated wire loads). Rows marked stretch are printed and gate nothing. The table is written by `doc/results.py` from the run's `values.csv`.

<!-- results: generated by doc/results.py from that run's build/signoff/sawdex/spec/values.csv, do not edit -->
The figures below come from the CI run of commit 9a427c5 (`.ci/run` on a clean clone with an empty HOME, 2,936 s of wall time and 16,934 CPU seconds, `signoff run signoff/sawdex.toml` ending in SIGNOFF OPEN).

| Row | Limit | Min | Typ (tt) | Max | Unit | Where | Bench | View |
|---|---|---|---|---|---|---|---|---|
| errors_tt | at most 0 bits | 0 | 0 | 0 | bits | tt | lane | txcore extracted |
| errors | at most 0 bits | 0 | 0 | 0 | bits | ff_cold, ss_cold, ss_hot, tt | lane | txcore extracted |
| echo_rejection | at least 18 dB | 27.26 | 32.28 | 32.28 | dB | ff_cold, ss_cold, ss_hot, tt | port | txcore extracted |
| return_loss | at most -6 dB | -10.77 | -10.56 | -10.28 | dB | ff_cold, ss_cold, ss_hot, tt | port | txcore extracted |
| eye_height | at least 40 mV | 127.8 | 158.6 | 158.6 | mV | ff_cold, ss_cold, ss_hot, tt | lane | txcore extracted |
| eye_width | at least 0.4 UI | 0.5979 | 0.6686 | 0.7014 | UI | ff_cold, ss_cold, ss_hot, tt | lane | txcore extracted |
| slicer_offset | at most 6 mV | 4.446 |  | 4.446 | mV | tt, sigma of 30 samples | slicer | schematic |
| power | at most 50 mW | 40.96 | 40.96 | 40.96 | mW | tt | lane | txcore extracted |
| model_eye | at most 15 % | 7.91 | 7.91 | 7.91 | % | tt | model | txcore extracted |
| launch | 340 to 460 mVppd | 383.6 | 401.1 | 410.6 | mVppd | ff_cold, ss_cold, ss_hot, tt | tx | txcore extracted |
| rx_gain | 1.7 to 2.3 | 1.825 | 1.992 | 2.11 |  | ff_cold, ss_cold, ss_hot, tt | rxamp | schematic |
| coupling_corner | at most 50 MHz | 22.92 | 27.92 | 34.25 | MHz | ff_cold, ss_cold, ss_hot, tt | coupling | schematic |
| coil_q | 7.5 to 8.5 | 7.997 | 7.997 | 7.997 |  | tt | coil | schematic |
| coil_reactance | at least 50 ohm | 57.48 | 57.48 | 57.48 | ohm | ff_cold, ss_cold, ss_hot, tt | coil | schematic |
| coil_srf | at least 6 GHz | 8.519 | 8.525 | 8.526 | GHz | ff_cold, ss_cold, ss_hot, tt | coil | schematic |
| logic_bench | at most 0 | 0 | 0 | 0 |  | tt | logic | RTL in Icarus |
| logic_reset | at most 0 | 0 | 0 | 0 |  | tt | logic | RTL in Icarus |
| flow_violations | at most 0 | 0 | 0 | 0 |  | tt | flow | routed block in OpenSTA |
| flow_setup_slack | at least 0 ns | 0.2092 | 0.2092 | 0.2092 | ns | tt | flow | routed block in OpenSTA |
| flow_hold_slack | at least 0 ns | 0.1312 | 0.1312 | 0.1312 | ns | tt | flow | routed block in OpenSTA |
| echo_rejection_tt (stretch) | at least 25 dB | 32.28 | 32.28 | 32.28 | dB | tt | port | txcore extracted |
| errors_12g5 (stretch) | at most 0 bits | 6 | 6 | 6 | bits | tt | lane12g5 | txcore extracted |
| start_offset | at most 5 mV | 5.19 | 5.19 | 5.19 | mV | tt | lane | txcore extracted |
| errors_placed | at most 0 bits | 0 | 0 | 0 | bits | ff_cold, ss_cold, ss_hot, tt | lane | txcore extracted |
| model_eye_height | at least 40 mV | 118.7 | 146 | 146 | mV | ff_cold, ss_cold, ss_hot, tt | model_fit | txcore extracted |
| model_amplifier_gain | 1.7 to 2.3 | 2.028 | 2.028 | 2.028 |  | tt | model_fit | txcore extracted |
| rx_pair_launch | at most 50 mV | 2.701 | 2.701 | 4.615 | mV | ff_cold, ss_cold, ss_hot, tt | tx | txcore extracted |
| rx_offset | at most 8 mV | 4.794 |  | 4.794 | mV | tt, sigma of 30 samples | rxamp | schematic |
| echo_rejection_mismatch | at least 18 dB | 32.04 |  | 32.59 | dB | tt, 30 samples | port | txcore extracted |
| errors_mismatch | at most 0 bits | 0 |  | 0 | bits | tt, 10 samples | lane | txcore extracted |
| far_reflection | at most -13.98 dB | -10.77 | -10.56 | -10.28 | dB | ff_cold, ss_cold, ss_hot, tt | port | txcore extracted |
| tx_off_share | at most 2 % | 0.002344 | 0.02211 | 0.06089 | % | ff_cold, ss_cold, ss_hot, tt | driver | schematic |
| tx_rout_step | at most 5 % | 3.441 | 3.634 | 4.01 | % | ff_cold, ss_cold, ss_hot, tt | driver | schematic |
| tx_tail_headroom | at least 100 mV | 120.9 | 290.7 | 445.7 | mV | ff_cold, ss_cold, ss_hot, tt | driver | schematic |
| tx_on_saturation | at least 0 mV | 167.9 | 188.9 | 240 | mV | ff_cold, ss_cold, ss_hot, tt | driver | schematic |
| rx_saturation | at least 50 mV | 64.78 | 79.36 | 89.56 | mV | ff_cold, ss_cold, ss_hot, tt | rxamp | schematic |
| bias_loop_gain | at most -3 dB | -4.818 | -4.729 | -4.518 | dB | ff_cold, ss_cold, ss_hot, tt | bias | schematic |
| bias_startup | at most 0.9 V | 0.5147 | 0.5477 | 0.5818 | V | ff_cold, ss_cold, ss_hot, tt | bias | schematic |
| slicer_decision | at most 100 ps | 35 | 49.5 | 86.5 | ps | ff_cold, ss_cold, ss_hot, tt | slicer | schematic |
| slicer_offset_corners | at most 6 mV | 4.373 |  | 5.512 | mV | ff_cold, sigma of 30 samples, ss_cold, sigma of 30 samples, ss_hot, sigma of 30 samples, tt, sigma of 30 samples | slicer | schematic |
<!-- end of results -->

Two own rows of this table are missed in that run: start_offset and far_reflection. They stand in `signoff/pending` with their best figures and their attempts, and Not done below summarises them. Every other row is met, and errors_12g5, a stretch row, makes 6 errors.

## Plots

![Far-end eye at tt](eye_tt.png)

![Far-end eye at ss_hot, the corner of the smallest eye](eye_ss_hot.png)

![Echo, return loss and the far-end reflection against frequency at tt](port_tt.png)

![The model's far-end slicer input against the transistor lane's at tt](model_tt.png)

![txcore layout](txcore_layout.png)

`make plots` draws every plot by `doc/plots.py` and `layout/picture.py` from fresh `signoff sim` runs with txcore extracted. The plots in this tree come from such runs, each step run by hand because the make target stops after its lane run while start_offset is missed, on the working tree after d1ec98a with the present slicer (the circuits of 9a427c5): the lane at tt and ss_hot with the clocks 15 ps after the eye centre, and the port and model benches at tt. The layout plot was redrawn from the same GDS and did not change. The model plot shows the far end alone, whose eye is the larger of the two ends at tt.

## Lane model

The real-number SystemVerilog model in `model/` is one lane end (`end_model`) and the line (`line_model`), joined into `lane_model`. It runs in Icarus (iverilog -g2012) and in Verilator 5 (`--binary --timing`), and both give the same samples on the lane pattern. You fit it at a corner with `signoff sim signoff/sawdex.toml model_fit --corner C -j 2`, which writes `model_parameters.txt` into the bench's run folder, and you pass that file to the model as `+params=FILE`. You can shift the slicers' threshold with `+threshold_mv=MV` for all four and `+threshold_END_PHASE_mv=MV` for one (such as `+threshold_far_even_mv=5`). `model/parameters_tt.txt` holds the fit at tt (`make model-parameters`).

| Part | Equation | Parameters |
|---|---|---|
| driver | launched wave = sum of one-bit launch pulses, one symbol of +1 or -1 a bit, 0 while idle | launch |
| line | each bit reaches the other end one line delay later | line_delay |
| hybrid | bridge = through pulses of the arrived bits + echo pulses of the own bits | through, echo |
| AC coupling | gates = gain x bridge x s tau / (1 + s tau) | coupling_gain, coupling_corner |
| receive amplifier | out = gain x gates / (1 + s / (2 pi bandwidth)) | amplifier_gain, amplifier_bandwidth |
| slicer | out through one pole of unity gain, read delay - aperture before the falling clock, plus memory toward the last decision, less offset + threshold, then regenerated with the time constant regeneration for 40 ps while the preamplifier's later changes still add to it, and the decision is its sign | slicer_pole, slicer_delay, slicer_aperture, slicer_regeneration, slicer_offset, slicer_memory |

The launch, through and echo pulses are measured on the transistor lane itself, both ends over the bench line with txcore extracted, so the line's loss and the reflections at both ends are inside them. model_eye therefore checks the superposition of those pulses and the fit of the receive path and the slicer, not a model of the line or the hybrid. The slicer's parameters come from runs of the receive amplifier driving both slicers at the same corner. The model starts from rest, as the transistor lane does. At tt its eye on the 130-bit pattern is within model_eye of the transistor lane's (results above).

`make model-long` fits the model at every corner and runs one period of 8b/10b-coded PRBS15 in each direction, 40950 bits, through Verilator, with the threshold of all four slicers swept up and down. The figures below come from that target's run on the working tree after d1ec98a with the present slicer and are kept in the Long model records, which the target writes. They come from the model, not from transistors. The voltage margin is the smaller shift either way with no error, and three sigma of the receive amplifier's and the slicer's offsets combined is 19.6 mV (rx_offset and slicer_offset, 30 mismatch samples at tt).

| Corner | Eye height (mV) | Eye width (UI) | Errors, both directions | Voltage margin (mV) |
|---|---|---|---|---|
| tt | 101.7 | 0.613 | 0 | 30.1 |
| ss_hot | 69.1 | 0.537 | 0 | 5.5 |
| ss_cold | 84.9 | 0.569 | 0 | 14.1 |
| ff_cold | 99.4 | 0.571 | 0 | 23.0 |

The long records close the eye by about a third against the 130-bit pattern, because they reach longer runs of disparity. The through pulse carries a tail of about -5 mV a bit at the bridge for ten bits, and the echo carries the far end's reflection 13 bits after each bit. The model makes no error at any corner with no shift, but its voltage margin at ss_hot and ss_cold is below three sigma of the combined offset, so a slicer with an offset of that size could err there on long records. The lane itself makes no error in any of its 10 mismatch samples at tt, so there is no transistor error against which to check the model's placement of errors (Lane model design notes, section Known answer against mismatch samples 5 and 6).

## Pattern logic

`rtl/sawdex_pattern.sv` is a pattern generator and checker for one lane end on a 500 MHz word clock, 20 bits a word, which is one lane direction at 10 Gb/s. It sends 8b/10b-coded PRBS7 or PRBS15 and checks the same on the received words at any bit offset. `doc/notes/logic.md` gives its word format, comma schedule and pipeline.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | word clock, 2 ns |
| rst | in | 1 | synchronous reset, active high, held for at least two words |
| prbs15 | in | 1 | 0 selects PRBS7, 1 selects PRBS15, changed only in reset |
| tx_word | out | 20 | two coded symbols to the serialiser, bit 0 sent first |
| rx_word | in | 20 | raw bits from the deserialiser in the same order, at any offset |
| clear_errors | in | 1 | synchronous clear of both counters |
| aligned | out | 1 | the comma offset is found and held |
| locked | out | 1 | the PRBS checker is locked |
| error_count | out | 16 | symbols received in error, saturating |
| violation_count | out | 16 | invalid code groups and disparity errors, saturating |

The logic testbench runs two instances around the lane model at tt and flips six bits on the line. The far end then counts exactly six errors and the near end none. The kit's stock OpenROAD flow takes the logic to a routed block of 400 um by 400 um with 5,036 instances (`doc/notes/flow.md`), and the flow rows above give its slack at the slow and fast corners with a 5% derate.

## Not done

- The lane has no clock recovery. The benches place the slicer clocks from the lane's own eye centres.
- A silent end held in either data state reflects -10.3 to -10.8 dB of a wave from the far end, against the specification's -13.98 dB (far_reflection).
- The start offset at tt is just above the own row's 5 mV (start_offset).
- The receive amplifier's bandwidth with both slicers as load is 4.5 to 4.9 GHz against the plan's 7 GHz.
- The 12.5 Gb/s stretch row makes errors at tt.
- At ss, 1.08 V, 100 C with bcs passives, a crossing outside the specification's corners, 4 of 30 slicer mismatch samples do not decide a 20 mV toggle within the hold, and the slicer's offset sigma there is 6.17 mV against 6 mV (Crossings of the ranges).
- Extraction is capacitance only, so the IR drop along txcore's buses is not simulated. The coils are a lumped model, not a drawn transformer.
- The model has no noise and no supply or temperature dependence within a run, and it is fitted at one corner at a time. Mismatch enters it only as slicer thresholds set from outside.
- The lane makes no error in its mismatch samples, so the model has no known answer on transistor errors (Lane model design notes, section Known answer against mismatch samples 5 and 6).
- The model's voltage margin on PRBS15 is 5.5 mV at ss_hot and 14.1 mV at ss_cold, against 19.6 mV of three sigma of the combined offset (Long model records).
- No transistor run covers a long record, so the PRBS15 figures rest on the model alone.
- The flow's timing uses one extraction for both corners and sets no clock uncertainty.
- A clean-clone CI run of b4c133f took 15,022 CPU seconds on an idle 8-core machine, and one of ded0843 6,951 s, both over the 6,000 s that two hours on two cores allow (CI notes).
