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

RESULTS_INTRO

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
RESULTS_ROWS

The project adds rows of its own to the configuration, from the plan's budgets and the review of the first cut.

| Row | Limit | Figure | Corner | View | Run |
|---|---|---|---|---|---|
OWN_ROWS

![Eye at the slicer inputs at tt](doc/eye_tt.png)

![Echo and reflections at tt](doc/port_tt.png)

The eye and port plots are drawn by `make plots` from `signoff sim` runs of the lane and port benches at tt. PLOTS_VIEW

## Layout

![txcore layout](doc/txcore_layout.png)

`layout/txcore.py` draws txcore from the kit's PCells (nmos, rppd, cmim, ptap1, via_stack) and reads every size from `cells/tx_driver.sp` and `cells/hybrid_rc.sp`. The rows are stacked from the tails up to the balance capacitors, and each net runs on a Metal2 bus into its own Metal3 trunk in the channel on the left. The output and predriver pairs are two-finger units in ABBA order with a dummy at each end, the output pair in two rows that start with opposite devices. Each bridge's two ratio arms are four interleaved 5 um segments with Rbal and Rd beside them. The two balance capacitors sit in one row between two dummies. A ptap1 strip runs below and above every row of transistors.

`signoff run signoff/txcore.toml` checks DRC with the kit's KLayout deck, LVS with Magic and Netgen, and extracts capacitance only. Its own row, core_launch, drives the extracted core alone through the hybrid's transformers into pins terminated in 50 ohm. `python/sawdex/rules.py` measures rule LU.b and the wide-metal spacing rules on the same GDS (`make rules`). The picture is drawn by `layout/picture.py` (`make plots`).

LAYOUT_FIGURES

## Getting started

You need ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command, which is the project's sign-off tool and must be installed. The Makefile installs the Python packages that it uses (numpy, pytest, klayout).

```
make layout  # draw txcore into build/gds/txcore.gds
make lane    # the lane at tt on the extracted core: errors, eyes, start offset and power
make test    # the measurement and rules tests, the rules on txcore, and signoff run on every configuration
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today the run of `signoff/sawdex.toml` ends with `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open, and `signoff/txcore.toml` ends with `SIGNOFF PASS`. CI (`.ci/run`) passes on OPEN and prints that list.

## Key parameters

KEY_INTRO

| Parameter | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|
KEY_ROWS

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

NOT_DONE

Each open item is a row of `signoff/pending`. The design failures met so far are kept in `doc/notes/`, and the reviews in `doc/design_review.rst`.
