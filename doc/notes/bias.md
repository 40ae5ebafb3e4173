# Bias

`bias` in `cells/bias.sp` serves two groups of tails. The driver and slicer tails take `vbn`, a plain mirror of the 100 uA bench current through one 10/0.5 um finger, filtered by rppd and cmim. The receive amplifier takes `vbrx` and `vcm`, which come from a constant-gm core so that its gain follows the rppd loads.

## Ports

| Port | Description |
|---|---|
| vdd, vss | supply |
| ibias | 100 uA bench current in |
| vbn | gate line of the driver and slicer tails, 10 uA per um of a 10/0.5 um finger |
| vbrx | gate line of the receive tails |
| vcm | receive common mode, to the coupling's bias resistors |

## Receive bias

The core (`bias_core`) is a beta multiplier. M1 is one 10/0.5 um finger, M2 four of them over the rppd Rset, and a 1 um PMOS mirror closes the loop, so gm1 x Rset holds near a constant. A cascode on M2, with its gate on vcm, keeps M2's drain near the tail voltage over the supply range.

The receive reference is 70% the core's current and 30% the bench current. A pure constant-gm current rises by about half from 27 to 100 C and by a further 20% with bcs rppd, and at ff_hot_low it put the inputs in triode. With the fixed share the amplifier current runs from 2.7 mA (ss_cold) to 5.7 mA (ff_hot_low), and the gain from 1.70 to 2.17 over the corners and crossings. The tails are 16 times the four-finger reference diode.

vcm is set by a replica of one input finger over an rppd, fed by the same blend of currents. The tail voltage is therefore the drop across that rppd, which scales with the current as the tails' saturation voltage does.

## Start-up and loop

The core has a zero-current state. A weak PMOS pulls `kick` high while the diode node is low, and `mkick` then pulls pgate down into the diode. Once the diode node rises, `msense` pulls `kick` low and `mkick` turns off.

The loop feeds back positively, so it is stable while its gain stays below one at every frequency. `benches/bias.sp` opens it between M1's gate and M2's gate (an inductor closes it at DC), keeps a copy of M2 on the diode side as load, and prints the peak loop gain. A second run ramps the supply from zero in 10 us with both receive tails as load, and prints the supply at which a tail passes half its final current. If the core does not start, the tail never passes that level and the measure fails.

| Corner | Peak loop gain, dB | Supply at half the tail current, V | Tail current, mA |
|---|---|---|---|
| tt | -3.9 | 0.56 | 1.94 |
| ss_hot | -3.8 | 0.59 | 2.04 |
| ss_cold | -3.5 | 0.59 | 1.43 |
| ff_cold | -4.1 | 0.52 | 2.16 |
| ff_hot_low | -4.1 | 0.52 | 2.86 |
| ss_passives_bcs | -3.5 | 0.61 | 1.72 |
| ff_passives_wcs | -4.2 | 0.51 | 1.83 |
| ss_high_cold | -3.6 | 0.60 | 1.55 |

The peak is the DC value at every corner, so the loop has no peaking. Note that the core also started in simulation with `mkick` removed, through leakage and the fixed share that reaches M2's cascode through vcm. The start-up branch is kept because that path is not guaranteed.
