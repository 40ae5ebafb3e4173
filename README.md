# SAWDEX

SAWDEX is a 10 Gb/s simultaneous-bidirectional front end for one chip-to-chip pin pair in IHP SG13G2 at 1.2 V. One differential pair carries data both ways at once. Each end has a CML driver, a transformer hybrid with resistive ratio arms that removes the end's own launch from what it receives, cmim AC coupling, a receive amplifier, two half-rate CML latch slicers and a bias cell. Every block is hand-written ngspice SPICE on sg13_lv devices with the kit's rppd resistors and cmim capacitors. The transmit core (the driver with the hybrid's resistors and capacitors) is drawn from the kit's PCells, and every bench that holds it simulates its extraction.

The hybrid feeds the driver node N into two coils through equal ratio arms Ra, one coil to the line pin and one to a balance network (Rbal and Cbal) that copies the pin. The launch is then common to the bridge nodes A and B, while a wave from the line reaches A alone. The receive amplifier senses A against B with two input pairs on shared loads, one pair on A+ and B+ and the other on B- and A-, so that no pair ever sees the full launch.

```
            Rt                 coil 1
  txp,txn -> tx_driver --N--Ra--+--A==========+-- line pin (ESD, pad) ==== 10 cm ==== far end
                          |     |             |
                          +--Ra-+--B==========+-- Rbal, Cbal (replica of the pin)
                                     coil 2
       A+, B+, A-, B-  -> coupling (cmim, rppd to vcm) -> rx_amp -> slicer even (clkp) -> rxep, rxen
                                                                 -> slicer odd  (clkn) -> rxop, rxon
  ibias -> bias -> vbn (driver and slicer tails), vbrx (receive tails, constant-gm), vcm (receive common mode)
  txcore = tx_driver + hybrid_rc, drawn and extracted
```

## Results

All figures come from one run of `.ci/run` (`signoff run signoff/sawdex.toml` and `signoff run signoff/txcore.toml`) on this tree, at the four corners of the specification (tt 1.20 V 27 C; ss_hot 1.08 V 100 C wcs; ss_cold 1.08 V 0 C wcs; ff_cold 1.32 V 0 C bcs). txcore is simulated from its extraction (capacitance only) in the lane, port and tx benches, and every other block from its schematic with estimated wire loads. The view column names what the figure depends on. The worst corner is given.

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
| errors_tt | at most 0 bits | 0 | tt | extracted txcore | lane |
| errors | at most 0 bits | 0 at every corner | all | extracted txcore | lane |
| echo_rejection | at least 18 dB | 27.3 dB | ss_hot | extracted txcore | port |
| return_loss | at most -6 dB | -11.3 dB | ff_cold | extracted txcore | port |
| eye_height | at least 40 mV | 126.5 mV | ss_hot | extracted txcore | lane |
| eye_width | at least 0.4 UI | 0.594 UI | ss_hot | extracted txcore | lane |
| slicer_offset | at most 6 mV sigma | 4.45 mV | tt, 30 samples | schematic | slicer |
| power | at most 50 mW | 37.95 mW | tt | extracted txcore | lane |
| model_eye | at most 15 % | not built | tt | | |
| launch | 340 to 460 mVppd | 383.1 to 410.4 mVppd | ss_cold, ff_cold | extracted txcore | tx |
| rx_gain | 1.7 to 2.3 | 1.831 to 2.111 | ss_hot, ff_cold | schematic | rxamp |
| coupling_corner | at most 50 MHz | 34.2 MHz | ff_cold | schematic | coupling |
| coil_q | 7.5 to 8.5 | 8.00 | tt | schematic (lumped coil) | coil |
| coil_reactance | at least 50 ohm | 57.5 ohm | all | schematic (lumped coil) | coil |
| coil_srf | at least 6 GHz | 8.52 GHz | ss_hot | schematic (lumped coil) | coil |
| logic_bench, logic_reset | 0 | not built | | | |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not built | | | |
| echo_rejection_tt (stretch) | at least 25 dB | 32.3 dB | tt | extracted txcore | port |
| errors_12g5 (stretch) | 0 bits | 18, missed | tt | extracted txcore | lane12g5 |

The project adds rows of its own to the configuration, from the plan's budgets and the review of the first cut.

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
| start_offset, slicer input before the first far-end bit against its settled level | at most 5 mV | 5.19 mV, missed | tt | extracted txcore | lane |
| errors_mismatch, lane errors in each of 10 mismatch samples | 0 bits | 1 bit in 2 of 10 samples, missed | tt, 10 samples | extracted txcore | lane |
| echo_rejection_mismatch, echo in each of 30 mismatch samples | at least 18 dB | 32.0 dB | tt, 30 samples | extracted txcore | port |
| far_reflection, reflection of a silent end | at most -13.98 dB | -12.99 dB, missed | ss_hot | extracted txcore | port |
| rx_pair_launch, launch at either receive pair's own input | at most 50 mV | 4.64 mV | ss_cold | extracted txcore | tx |
| rx_offset, receive amplifier output offset | at most 8 mV sigma | 4.79 mV | tt, 30 samples | schematic | rxamp |
| rx_saturation, least margin above saturation in the receive stack and bias | at least 50 mV | 64.8 mV | ss_hot | schematic | rxamp |
| bias_loop_gain, peak gain of the constant-gm loop | at most -3 dB | -4.52 dB | ss_cold | schematic | bias |
| bias_startup, supply at which a receive tail starts | at most 0.9 V | 0.58 V | ss_cold | schematic | bias |
| slicer_decision, 20 mV toggle decided after a full swing of the other sign | at most 100 ps | 80 ps | ss_hot | schematic | slicer |
| tx_off_share, tail share of the off output device | at most 2 % | 0.061 % | ss_hot | schematic | driver |
| tx_rout_step, output resistance change between data states | at most 5 % | 4.01 % | ss_hot | schematic | driver |
| tx_tail_headroom, output tail above saturation | at least 100 mV | 120.9 mV | ss_hot | schematic | driver |
| tx_on_saturation, on output device above saturation | at least 0 mV | 167.9 mV | ff_cold | schematic | driver |
| core_launch, the extracted core alone into terminated pins | 340 to 460 mVppd | 387.3 to 407.6 mVppd | ss_hot, ff_cold | extracted txcore | txcore (`signoff/txcore.toml`) |

![Eye at the slicer inputs at tt](doc/eye_tt.png)

![Echo and reflections at tt](doc/port_tt.png)

The eye and port plots are drawn by `make plots` from `signoff sim` runs of the lane and port benches at tt. They were drawn before txcore was drawn and show the schematic of the first cut; `make plots` redraws them on the extracted core.

## Layout

![txcore layout](doc/txcore_layout.png)

`layout/txcore.py` draws txcore from the kit's PCells (nmos, rppd, cmim, ptap1, via_stack) and reads every size from `cells/tx_driver.sp` and `cells/hybrid_rc.sp`. The rows are stacked from the tails up to the balance capacitors, and each net runs on a Metal2 bus into its own Metal3 trunk in the channel on the left. The output and predriver pairs are two-finger units in ABBA order with a dummy at each end, the output pair in two rows that start with opposite devices. Each bridge's two ratio arms are four interleaved 5 um segments with Rbal and Rd beside them. The two balance capacitors sit in one row between two dummies. A ptap1 strip runs below and above every row of transistors.

`signoff run signoff/txcore.toml` checks DRC with the kit's KLayout deck, LVS with Magic and Netgen, and extracts capacitance only. Its own row, core_launch, drives the extracted core alone through the hybrid's transformers into pins terminated in 50 ohm. `python/sawdex/rules.py` measures rule LU.b and the wide-metal spacing rules on the same GDS (`make rules`). The picture is drawn by `layout/picture.py` (`make plots`).

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | `signoff run signoff/txcore.toml` |
| LVS, Magic and Netgen | match | `signoff run signoff/txcore.toml` |
| LU.b and wide-metal spacing, own script | 0 and 0 | `make rules` |
| area | 20,016 um2 | `signoff run signoff/txcore.toml` |
| capacitance on each driver output N | about 130 fF | extraction read in the layout notes |

The core has three corners of its own (tt, ss_hot, ff_cold). The figures in this table come from the same CI run.

## Getting started

You need ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool and must be installed. The Makefile installs the Python packages that it uses (numpy, pytest, klayout).

```
make layout  # draw txcore into build/gds/txcore.gds
make lane    # the lane at tt on the extracted core: errors, eyes, start offset and power
make test    # the measurement and rules tests, the rules on txcore, and signoff run on every configuration
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run of `signoff/sawdex.toml` ends with `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open, and `signoff/txcore.toml` ends with `SIGNOFF PASS`. CI (`.ci/run`) passes on OPEN and prints that list.

## Key parameters

Figures from the same run, over the four corners.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| launch at the pins | 383.1 | 400.6 | 410.4 | mVppd |
| far-end eye height | 126.5 | 155.6 | 155.6 | mV |
| far-end eye width | 0.594 | 0.665 | 0.702 | UI |
| echo below the launch, 1 to 5 GHz | 27.3 | 32.3 | 32.3 | dB |
| return loss to 5 GHz | -13.0 | -12.5 | -11.3 | dB |
| receive gain | 1.831 | 1.993 | 2.111 | |
| receive bandwidth with the slicers | 4.32 | 4.70 | 4.89 | GHz |
| coupling corner | 22.9 | 27.9 | 34.2 | MHz |
| slicer decision of a 20 mV toggle | 31 | 45 | 80 | ps |
| power of one end | 28.5 | 37.95 | 48.3 | mW |
| coil Q at 5 GHz | | 8.00 | | |
| txcore area | | 20,016 | | um2 |

## Views

| View | Where | State |
|---|---|---|
| schematic, one block a file | `cells/*.sp` | every block |
| levels above the leaves | `cells/txcore.sp`, `cells/sawdex_end.sp` | included by the benches |
| layout of txcore | `layout/txcore.py` writes `build/gds/txcore.gds` | DRC and LVS clean, extracted in every bench that holds txcore |
| own rule checks | `python/sawdex/rules.py` | LU.b and wide-metal spacing, run in CI |
| real-number model | | not built |
| pattern logic | | not built |

## Testbenches

| Bench | Purpose |
|---|---|
| `benches/lane.py` (lane, lane12g5) | both ends over the 10 cm line with the 130-bit 8b/10b-coded PRBS7 pattern, far end 65 bits ahead. A first pass finds each end's eye centre and a second clocks the slicers one latch tracking delay (43 ps) after it and counts every bit. This stands in for clock recovery. |
| `benches/port.sp` | echo at the receive-amplifier input against the launch, return loss at the pins, and the reflection of a silent far end |
| `benches/tx.sp` | launch into a terminated line, the launch at each receive pair's own input, and the end's current, with the slicers clocked |
| `benches/driver.sp` | the driver's operating points in each data state: off device share, saturation margins, predriver current and swing, output resistance. It simulates the schematic of tx_driver and hybrid_rc, because it probes their devices. |
| `benches/txcore.sp` | the extracted core alone, for `signoff/txcore.toml` |
| `benches/rxamp.sp` | gain and bandwidth from the difference of the line and balance inputs with both slicers as load, saturation margin of every biased device, output offset |
| `benches/coupling.sp` | high-pass corner with the receive amplifier as load |
| `benches/bias.sp` | gain of the constant-gm loop opened at M2's gate, and start-up on a supply ramp from zero |
| `benches/coil.sp` | terminal Q, magnetizing reactance and self-resonance of one transformer |
| `benches/slicer.sp` | offset by bisection, settled swing, decision time of a 20 mV toggle at the receive amplifier's output common mode and 40 mV to either side |
| `benches/line_ac.sp` (`make line`) | loss and match of the bench line |

The line is a bench element of four LTRA segments per wire with skin-effect and dielectric sections between them, 1.9 dB of loss at 5 GHz and no DC path. The eye, error, start-offset and isolation measurements are in `python/sawdex` with their tests in `tests/`. The pattern is generated by `tests/cases/make_pattern.py` (`make pattern`). `make crossings` runs the block benches and the lane at the crossings of the specification's ranges, outside CI, and `doc/notes/crossings.md` records what they show.

Two faults are planted as patches in `tests/faults/`. One types the A+ coupling capacitor a tenth of its length, which `coupling_corner` must catch. The other draws each ratio arm one segment short, which LVS must catch.

The coil model has no process corner, so each corner moves only its temperature.

## Not done

- The real-number SystemVerilog model, the pattern generator and checker logic, its reset test and its OpenROAD flow are not built, nor the two faults that test them.
- The lane makes one error in 2 of the 10 mismatch samples at tt (errors_mismatch). Each is an isolated one after a run of zeros whose peak at the slicer input is about 62 mV, which the slicer's tracking bandwidth and offset in that sample lose.
- A silent end reflects about 0.22 of a wave from the far end (-13.0 dB against the plan's -13.98 dB), because the uncascoded receive inputs load the pins.
- The start offset is 5.19 mV at tt against the own row's 5 mV.
- The receive amplifier's bandwidth with both slicers as load is 4.3 to 4.9 GHz against the plan's 7 GHz.
- The 12.5 Gb/s stretch row makes 18 errors at tt.
- At ss, 1.08 V, 100 C with bcs passives (`make crossings`) the bias core's M2 is 45.6 mV above saturation against 50 mV.
- Extraction is capacitance only, so the IR drop along txcore's buses is not simulated.
- The eye and port plots still show the schematic of the first cut.

Each open item is a row of `signoff/pending`. The design failures met so far are kept in `doc/notes/`, and the reviews in `doc/design_review.rst`.
