# SAWDEX

SAWDEX is a 10 Gb/s simultaneous-bidirectional front end for one chip-to-chip pin pair in IHP SG13G2 at 1.2 V. One differential pair carries data both ways at once. Each end has a CML driver, a transformer hybrid with resistive ratio arms that removes the end's own launch from what it receives, cmim AC coupling, a receive amplifier, two half-rate CML latch slicers and a bias mirror. Every block is hand-written ngspice SPICE on sg13_lv devices with the kit's rppd resistors and cmim capacitors.

The hybrid feeds the driver node N into two coils through equal ratio arms Ra, one coil to the line pin and one to a balance network (Rbal and Cbal) that copies the pin. The launch is then common to the bridge nodes A and B, while a wave from the line reaches A alone. The receive amplifier senses A against B with two input pairs on shared loads, one pair on A+ and B+ and the other on B- and A-, so that no pair ever sees the full launch.

```
            Rt                 coil 1
  txp,txn -> tx_driver --N--Ra--+--A==========+-- line pin (ESD, pad) ==== 10 cm ==== far end
                          |     |             |
                          +--Ra-+--B==========+-- Rbal, Cbal (replica of the pin)
                                     coil 2
       A+, B+, A-, B-  -> coupling (cmim, rppd to vcm) -> rx_amp -> slicer even (clkp) -> rxep, rxen
                                                                 -> slicer odd  (clkn) -> rxop, rxon
  ibias -> bias -> vbn (every tail), vcm (receive common mode)
```

## Results

All figures come from one run of `signoff run signoff/sawdex.toml` on this tree, at the four corners of the specification (tt 1.20 V 27 C; ss_hot 1.08 V 100 C; ss_cold 1.08 V 0 C; ff_cold 1.32 V 0 C). Every figure is from the schematic, with estimated wire loads, because txcore is not drawn yet. The worst corner is given.

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
| errors_tt | at most 0 bits | 0 | tt | schematic | lane |
| errors | at most 0 bits | 0 at every corner | all | schematic | lane |
| echo_rejection | at least 18 dB | 27.7 dB | ss_hot | schematic | port |
| return_loss | at most -6 dB | -10.7 dB | ff_cold | schematic | port |
| eye_height | at least 40 mV | 132.8 mV | ss_hot | schematic | lane |
| eye_width | at least 0.4 UI | 0.747 UI | ss_hot | schematic | lane |
| slicer_offset | at most 6 mV sigma | 5.56 mV | tt, 30 samples | schematic | slicer |
| power | at most 50 mW | 40.8 mW | tt | schematic | lane |
| model_eye | at most 15 % | not built | tt | | |
| launch | 340 to 460 mVppd | 368.9 to 442.9 mVppd | ss_hot, ff_cold | schematic | tx |
| rx_gain | 1.7 to 2.3 | 1.742 to 2.163 | ss_hot, ss_cold | schematic | rxamp |
| coupling_corner | at most 50 MHz | 38.0 MHz | ff_cold | schematic | coupling |
| coil_q | 7.5 to 8.5 | 8.00 | tt | schematic (lumped coil) | coil |
| coil_reactance | at least 50 ohm | 57.5 ohm | all | schematic (lumped coil) | coil |
| coil_srf | at least 6 GHz | 8.52 GHz | ss_hot | schematic (lumped coil) | coil |
| logic_bench, logic_reset | 0 | not built | | | |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not built | | | |
| echo_rejection_tt (stretch) | at least 25 dB | 34.7 dB | tt | schematic | port |
| errors_12g5 (stretch) | 0 bits | 0 | tt | schematic | lane12g5 |

The project adds three rows of its own to the configuration.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| start_offset, slicer input before the first far-end bit against its settled level | at most 5 mV | 3.74 mV | tt | lane |
| rx_pair_launch, launch at either receive pair's own input | at most 50 mV | 4.47 mV | ff_cold | tx |
| rx_offset, receive amplifier output offset | at most 8 mV sigma | 8.88 mV, missed | tt, 30 samples | rxamp |

The far-end reflection, which returns part of an end's own launch 13 UI later as if it were data, is printed by the second case of the port bench. A silent lane end reflects -14.9 dB at tt and -13.2 dB at ff_cold (|Γ| of 0.18 and 0.22). The plan's budget of 0.2 is exceeded at ff_cold, and the eye rows there still hold with 228 mV and 0.77 UI.

![Eye at the slicer inputs at tt](doc/eye_tt.png)

![Echo and reflections at tt](doc/port_tt.png)

Both plots are drawn by `make plots` from `signoff sim` runs of the lane and port benches at tt, on the schematic.

## Getting started

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool and must be installed. The two commands below install the Python packages that they use.

```
make lane    # the lane at tt: prints its errors, eyes, start offset and power
make test    # the measurement tests and signoff run on every configuration
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run ends with `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open. CI (`.ci/run`) passes on OPEN and prints that list.

## Key parameters

Figures from the same run, on the schematic, over the four corners.

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
| launch at the pins | 368.9 | 429.0 | 442.9 | mVppd |
| far-end eye height | 132.8 | 199.4 | 228.4 | mV |
| far-end eye width | 0.747 | 0.766 | 0.768 | UI |
| echo below the launch, 1 to 5 GHz | 27.7 | 34.7 | | dB |
| return loss to 5 GHz | | -11.9 | -10.7 | dB |
| receive gain | 1.742 | 2.078 | 2.163 | |
| receive bandwidth with the slicers | 5.38 | 5.40 | 5.63 | GHz |
| coupling corner | 25.3 | 31.0 | 38.0 | MHz |
| power of one end | 31.0 | 40.8 | 49.6 | mW |
| coil Q at 5 GHz | 7.57 | 8.00 | 8.20 | |

## Views

| View | Where | State |
|---|---|---|
| schematic, one block a file | `cells/*.sp` | first cut, every block |
| levels above the leaves | `cells/txcore.sp`, `cells/sawdex_end.sp` | included by the benches |
| layout of txcore | | not drawn |
| real-number model | | not built |
| pattern logic | | not built |

## Testbenches

| Bench | Purpose |
|---|---|
| `benches/lane.py` (lane, lane12g5) | both ends over the 10 cm line with the 130-bit 8b/10b-coded PRBS7 pattern, far end 65 bits ahead. A first pass finds each end's eye centre and a second clocks the slicers there and counts every bit. This stands in for clock recovery. |
| `benches/port.sp` | echo at the receive-amplifier input against the launch, return loss at the pins, and the reflection of a silent far end |
| `benches/tx.sp` | launch into a terminated line, the output pair's operating point, and the launch at each receive pair's own input |
| `benches/rxamp.sp` | gain and bandwidth from the difference of the line and balance inputs, with both slicers as load |
| `benches/coupling.sp` | high-pass corner with the receive amplifier as load |
| `benches/coil.sp` | terminal Q, magnetizing reactance and self-resonance of one transformer |
| `benches/slicer.sp` | offset by bisection, decision time and held swing of one latch |
| `benches/line_ac.sp` (`make line`) | loss and match of the bench line |

The line is a bench element of four LTRA segments per wire with skin-effect and dielectric sections between them, 1.9 dB of loss at 5 GHz and no DC path. The eye, error, start-offset and isolation measurements are in `python/sawdex` with their tests in `tests/`. The pattern is generated by `tests/cases/make_pattern.py` (`make pattern`).

The coil model has no process corner, so each corner moves only its temperature.

## Not done

- txcore is not drawn. It needs a configuration of kind analog with DRC, LVS and extraction, and the lane and port benches must then include its extracted netlist at every corner. The script that measures rule LU.b and the wide-metal spacing rules waits for it.
- The real-number SystemVerilog model, the pattern generator and checker logic, its reset test and its OpenROAD flow are not built.
- The four planted faults (two in circuits, one in the layout, one in the logic) are not written.
- The receive amplifier's output offset is 8.88 mV sigma against the plan's 8 mV, and its bandwidth with the final slicers is 5.4 GHz against the plan's 7 GHz.
- The slicer does not resolve a 20 mV toggle within the 100 ps hold at ss_hot, because its tail sits in triode at the receive common mode.
- The far-end reflection at ff_cold is 0.22, over the plan's budget of 0.2.
- At the crossings of the ranges (`make crossings`), the launch reaches 516 mVppd and the receive gain leaves 1.7 to 2.3, because every tail follows a fixed reference current while the resistors spread. The lane still makes no error there.

Each open item is a row of `signoff/pending`. The design failures met so far are kept in `doc/notes/`, and the plan's review in `doc/design_review.rst`.
