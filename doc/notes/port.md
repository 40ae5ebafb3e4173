# Port bench

`benches/port.sp` holds two lane ends with txcore extracted and runs one AC analysis for each data state of the driver. In state txp the serializer's inputs sit at vdd on txp and vdd - 0.3 V on txn, each through 50 ohm as in the other benches, and state txn is the reverse. Both ends are held in the same state, and the clocks are held still through 50 ohm.

The echo end drives a 10 cm line that is ended in 100 ohm. A held driver has no small-signal gain from its data inputs, so the bench injects an AC current across N+ and N- of the end's txcore (`xend1.xcore.np` and `xend1.xcore.nn`). This is the driver's steered output current, while the driver's own output resistance and capacitance stay in place. The silent end is fed through a second line from 100 ohm at the far end, and the reflection is read from the voltage and current at its pins.

| End | Stimulus | Reading |
|---|---|---|
| echo end (xend1) | 1 A AC across N+ and N- | launch at the pins, echo at the receive amplifier's two pairs (A+ - B+) - (A- - B-) |
| silent end (xend2) | 0.5 V a wire, antiphase, from 50 ohm a wire through the line | pin reflection (V - 100 I) / (V + 100 I) |

Both states run in one ngspice run. The second state is set with `alterparam` and `reset`, which keeps a mismatch sample's draw, so each sample shows the same two ends in both states. The deck writes `port_txp.dat` and `port_txn.dat` with the same columns, and `benches/port_post.py` reads them (its `read` is also used by `doc/plots.py`).

## Figures

| Figure | Meaning |
|---|---|
| echo_rejection_db | the worse state's smallest ratio of launch to echo, 1 to 5 GHz |
| return_loss_db | the worse state's largest pin reflection, up to 5 GHz |
| far_reflection_db | the same pin reflection as return_loss_db, held to its own row |
| echo_rejection_STATE_db, return_loss_STATE_db, far_reflection_STATE_db | each state's own figure, STATE being txp or txn |
| n_split_STATE_mv | v(N+) - v(N-) of the echo end at the operating point, which shows that the state was taken |

The return loss and the far-end reflection are one quantity here, the reflection of a held end at its pins, so the two rows read the same number. The worse state is picked by `isolation.worse_rejection_db` and `isolation.worse_reflection_db`.

## Results

The figures below come from `signoff sim signoff/sawdex.toml port --corner CORNER --samples 0 -j 2` on commit 0687f51, with txcore extracted and every other block as its schematic.

| Corner | Echo rejection txp, dB | Echo rejection txn, dB | Reflection txp, dB | Reflection txn, dB | Split at N, mV |
|---|---|---|---|---|---|
| tt | 32.276 | 32.276 | -10.593 | -10.586 | 258.3 |
| ss_hot | 27.266 | 27.281 | -10.438 | -10.425 | 259.6 |
| ss_cold | 27.653 | 27.668 | -10.314 | -10.304 | 248.1 |
| ff_cold | 28.719 | 28.705 | -10.802 | -10.801 | 259.6 |

The reflection is largest at 5 GHz at every corner, and the echo's worst point lies at 2.8 GHz at ss_hot and ss_cold and at 3.3 GHz at ff_cold. echo_rejection (at least 18 dB), echo_rejection_tt (25 dB at tt) and return_loss (at most -6 dB) hold at every corner. far_reflection (at most -13.98 dB) is missed by 3.2 to 3.7 dB.

With `--corner tt --samples 30 -j 2` on the same commit, the echo rejection ran from 32.06 to 32.59 dB in state txp and from 32.04 to 32.60 dB in state txn, and the worse state's figure was 32.04 dB at its lowest (sample 11) against the 18 dB of echo_rejection_mismatch. The reflection of the worse state ran from -10.61 to -10.55 dB.

One run at tt took 8.9 s of user CPU for the whole `signoff sim` (extraction, two operating points, two sweeps and the script), against 9.6 s for the earlier bench with four ends at the mean data level.

## Design notes

### Reflection in a data state

The earlier bench held both data inputs at vdd - 0.15 V, a state that data never holds. There the silent end reflected -13.17 dB at tt, and in either data state it reflects -10.59 dB. Both figures are the largest reflection up to 5 GHz, at 5 GHz, read by voltage and current at the pins of the same extracted end.

A trial deck with the schematic driver, the ratio arms, the transformers and the pin's ESD, pad and wiring (no receive path, 100 fF added at each N for the wiring) shows the difference at N. At 5 GHz, tt, each side of the driver looks like 33 ohm with 553 fF in the mean state. In a data state the on side looks like 57 ohm with 600 fF and the off side like 59 ohm with 282 fF, close to the 60 ohm back-termination alone. The mean state's extra conductance is taken to come from the balanced output pair, whose gates follow N through the drain-gate capacitance while both devices conduct. In a data state the off device carries no current, and the on device's source sits on the tail node. This cause is inferred and was not isolated.

Ideal elements were added at N of the extracted end by their flattened names, in state txp at tt, to see what the data states would need. None of them was kept. Each figure below is the worst reflection up to 5 GHz, and the launch is that of the echo end against the unchanged end's launch at 10 MHz.

| Added at N | Reflection, dB | Launch at 1.26 GHz | Launch at 5 GHz |
|---|---|---|---|
| nothing | -10.59 | 0.99 | 0.89 |
| 300 ohm from each N to vdd (50 ohm in parallel with Rt) | -11.32 | | |
| 200 ohm from each N to vdd | -11.67 | | |
| 100 ohm and 0.5 pF in series across N+ and N- | -12.70 | | |
| 150 ohm and 1 pF in series across N+ and N- | -12.97 | | |
| 100 ohm and 2 pF in series across N+ and N- | -14.05 | 0.75 | 0.63 |
| 300 ohm to vdd, and 100 ohm with 1 pF across N | -14.07 | 0.79 | 0.61 |

Only the two largest additions reach the -13.98 dB row, and each takes about a quarter of the launch from 1 GHz up. That cut of the launch was not weighed against the far-end eye in a lane run, and the driver and the hybrid were not changed. far_reflection stays missed at -10.3 to -10.8 dB over the four corners.

### Return loss through the blocking capacitors

The earlier bench drove the pins from 100 ohm through 1 nF a wire and took the reflection as (V - 0.5) / 0.5. That reading counts the capacitors' reactance (16 ohm a wire at 10 MHz) as a mismatch of the end. In the mean state at tt it gave -12.48 dB at 10 MHz, while voltage and current at the pins of the same end gave -16.35 dB there and -13.17 dB at 5 GHz. The row's figure therefore came from the bench. Both rows now read voltage and current at the pins.

### Echo does not depend on the state

The echo rejection of the two states differs by at most 0.015 dB, and at tt it equals the earlier bench's 32.273 dB (drive through the data inputs at the mean level) within 0.003 dB. The driver is a shunt at N, common to both ratio arms, so its output impedance scales the launch and the echo alike.

### Reaching N in the extracted core

The extracted netlist keeps the schematic's net names, and its txcore holds `np` and `nn`. A trial deck showed that ngspice connects a top-level element to a flattened inner name (`xo.xin.mid`). It also showed that a name which no subcircuit holds becomes a new floating node without a warning. In the port bench such a slip leaves the launch at zero, and `isolation.echo_rejection_db` then stops the script with "the launch is zero in the band".
