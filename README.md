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

You will find the pins, the bias and clocks, the operating conditions and the results over the corners in the datasheet, [doc/datasheet.md](doc/datasheet.md). Every figure there names the run that made it and says whether it comes from the model, the schematic or the extracted layout.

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

The core has three corners of its own (tt, ss_hot, ff_cold). The figures in this table come from the CI run named in the datasheet, except the capacitance, which was read from an extraction in the layout notes.

## Getting started

You need ngspice, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys with its built-in read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool and must be installed. The Makefile installs the Python packages that it uses (numpy, pytest, klayout, and matplotlib for the plots).

```
make layout       # draw txcore into build/gds/txcore.gds
make lane         # the lane at tt on the extracted core: errors, eyes, start offset and power
make placement    # the lane at every corner with its clocks 10 ps either side of the placement rule (outside CI)
make model        # fit the lane model at tt and compare its eye with the transistor lane's
make model-long   # fit the model at every corner and sweep its threshold on PRBS15 records (outside CI)
make model-known-answer  # the model against the lane's mismatch samples 5 and 6 (outside CI)
make plots        # redraw the datasheet plots from fresh runs
make test         # the Python tests, the rules on txcore, and signoff run on every configuration
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The run of `signoff/sawdex.toml` ends with `SIGNOFF OPEN` while the rows in `signoff/pending` are open, and `signoff/txcore.toml` ends with `SIGNOFF PASS`. CI (`.ci/run`) passes on OPEN and prints that list. It ends with its wall time and the user and system CPU seconds of every process that it ran, which must stay under 6,000 s so that CI fits in two hours on two cores. `doc/notes/ci.md` records the measured runs.

## Views

| View | Where | State |
|---|---|---|
| schematic, one block a file | `cells/*.sp` | every block |
| levels above the leaves | `cells/txcore.sp`, `cells/sawdex_end.sp` | included by the benches |
| layout of txcore | `layout/txcore.py` writes `build/gds/txcore.gds` | DRC and LVS clean, extracted in every bench that holds txcore |
| own rule checks | `python/sawdex/rules.py` | LU.b and wide-metal spacing, run in CI |
| real-number model | `model/*.sv`, fitted by `benches/model.py`, typical fit in `model/parameters_tt.txt` | runs in Icarus and Verilator |
| pattern logic | `rtl/*.sv` | synthesisable SystemVerilog, Icarus testbenches in `benches/logic/` |
| logic layout | `flow/`, run by `benches/flow.py` through the stock OpenROAD flow | routed in `build/`, not committed |

## Testbenches

| Bench | Purpose |
|---|---|
| `benches/lane.py` (lane, lane12g5) | both ends over the 10 cm line with the 130-bit 8b/10b-coded PRBS7 pattern, far end 65 bits ahead. A first pass finds each end's eye centre. A counted pass clocks the slicers 15 ps after it, counts every bit and measures the centre again, and is repeated until the centre stays where its clocks were placed. This stands in for clock recovery. |
| `benches/placement.toml` (`make placement`) | the lane bench at every corner with the clock crossings 10 ps earlier and 10 ps later than the placement rule, outside CI |
| `benches/model.py` (model_fit, model) | model_fit runs blocks of the lane's circuit at every corner (a full-swing step of one end, the receive path's AC response, slicer steps and a ramp), fits the model from them, runs it on the lane pattern, and prints the pulse cursors at the bridge difference and at the latch's tracking input at 10 and 12.5 Gb/s. model runs the same fit at tt and then the transistor lane with its slicers at the model's eye centres. |
| `benches/model_long.py` (`make model-long`) | one period of 8b/10b-coded PRBS15 in each direction through the model at every corner, in Verilator, with the project's eye code, and the threshold swept both ways for the voltage margin beside three sigma of the combined offset. Its output is `doc/model_long.md`. |
| `benches/model_known_answer.py` (`make model-known-answer`) | the lane at tt without mismatch and in mismatch samples 5 and 6 with the slicers' inner nodes saved (`benches/known_answer.toml`), the offsets that those samples carry, and the model given those offsets on the lane pattern |
| `benches/logic.py` (logic) | the pattern logic's Icarus testbenches: PRBS against its polynomials, the 8b/10b coder against the standard's code groups, the reset test, loopback at several bit offsets, and both ends around the lane model with bits flipped on the line. Verilator lint and a Yosys synthesis check. |
| `benches/flow.py` (flow) | the stock OpenROAD flow for ihp-sg13g2 on the pattern logic, then setup and hold slack at the slow and fast corners with a 5% derate and the violations left after routing |
| `benches/port.sp` (port) | echo at the receive-amplifier input against a current driven across the driver's outputs, return loss at the pins, and the reflection of a silent end, each with the driver held in one data state and then the other. `benches/port_post.py` reports the worse state. |
| `benches/tx.sp` | launch into a terminated line, the launch at each receive pair's own input, and the end's current, with the slicers clocked |
| `benches/driver.sp` | the driver's operating points in each data state: off device share, saturation margins, predriver current and swing, output resistance. It simulates the schematic of tx_driver and hybrid_rc, because it probes their devices. |
| `benches/txcore.sp` | the extracted core alone, for `signoff/txcore.toml` |
| `benches/rxamp.sp` | gain and bandwidth from the difference of the line and balance inputs with both slicers as load, saturation margin of every biased device, output offset |
| `benches/coupling.sp` | high-pass corner with the receive amplifier as load |
| `benches/bias.sp` | gain of the constant-gm loop opened at M2's gate, and start-up on a supply ramp from zero |
| `benches/coil.sp` | terminal Q, magnetizing reactance and self-resonance of one transformer |
| `benches/slicer.sp` | offset by bisection, settled swing, decision time of a 20 mV toggle at the receive amplifier's output common mode and 40 mV to either side |
| `benches/line_ac.sp` (`make line`) | loss and match of the bench line |

The line is a bench element of four LTRA segments per wire with skin-effect and dielectric sections between them, 1.9 dB of loss at 5 GHz and no DC path. The eye, error, start-offset and isolation measurements are in `python/sawdex` with their tests in `tests/`. The patterns are generated by `tests/cases/make_pattern.py` (`make pattern`). `make crossings` runs the block benches and the lane at the crossings of the specification's ranges, outside CI, and `doc/notes/crossings.md` records what they show.

Four faults are planted as patches in `tests/faults/`, each a slip that a designer could make. The first types the A+ coupling capacitor a tenth of its length, which `coupling_corner` must catch. The second draws both receive loads 3.6 um long instead of 6.3 um, which `rx_gain` must catch, and which must also move the model's fitted amplifier gain out of `model_amplifier_gain`. The third draws each ratio arm one segment short, which LVS must catch. The fourth leaves the running disparity unchanged after a K28.5 in the encoder, which the logic testbenches must catch.

The coil model has no process corner, so each corner moves only its temperature.

## Not done

- The lane has no clock recovery. The benches place the slicer clocks from the lane's own eye centres, or from the model's.
- A silent end held in either data state reflects -10.3 to -10.8 dB of a wave from the far end against the specification's -13.98 dB, because the uncascoded receive inputs and the driver's output in its data state load the pins.
- The start offset is 5.19 mV at tt against the own row's 5 mV.
- The receive amplifier's bandwidth with both slicers as load is 4.5 to 4.9 GHz against the plan's 7 GHz.
- The 12.5 Gb/s stretch row makes 6 errors at tt.
- At ss, 1.08 V, 100 C with bcs passives (`make crossings`) the bias core's M2 is 45.6 mV above saturation against 50 mV, 4 of 30 slicer mismatch samples do not decide a 20 mV toggle within the hold, and the slicer's offset sigma is 6.17 mV against 6 mV.
- A clean-clone CI run of b4c133f took 15,022 CPU seconds on an idle 8-core machine, against the budget of 6,000 s; ded0843 took 6,951 s (CI notes).
- Extraction is capacitance only, so the IR drop along txcore's buses is not simulated.
- The model has no noise and no dependence on supply or temperature within a run. Mismatch enters it only as slicer thresholds set from outside. The transistor lane makes no error in its mismatch samples, so the model has no known answer on transistor errors, and `make model-known-answer` stops with that message.
- The model's voltage margin on PRBS15 (`make model-long`) is 5.5 mV at ss_hot and 14.1 mV at ss_cold, against 19.6 mV of three sigma of the combined receive and slicer offset.

Each open item is a row of `signoff/pending`. The design failures met so far are kept in `doc/notes/`, and the reviews in `doc/design_review.rst`.
