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

The core is a beta multiplier. M1 is one 10/0.5 um finger, M2 four of them over the rppd Rset, and a 1 um PMOS mirror closes the loop, so gm1 x Rset holds near a constant. A cascode on M2, with its gate on vcm, keeps M2's drain near the tail voltage over the supply range.

The receive reference is 60% the core's current and 40% the bench current at tt. A pure constant-gm current rises by about 40% from 27 to 100 C and by a further 16% with bcs rppd, and at ff_hot_low it put the inputs in triode. With the fixed share the amplifier current runs from 2.8 mA (ss_cold) to 5.5 mA (ff_hot_low), and the gain from 1.745 to 2.239 over the corners and crossings. The tails are 16 times the four-finger reference diode.

At tt, one variable at a time, the gain moves by -2.8% and +2.8% with bcs and wcs rppd, by -4.3% at 100 C and +0.8% at 0 C, by -3.7% and +3.5% at 1.08 and 1.32 V, and by -3.0% and +4.8% at ss and ff. Most of the supply term is the reference current itself, which moves by about 4.5% over the supply range.

vcm is set by a replica of one input finger over an rppd, fed by the same blend of currents. The tail voltage is therefore the drop across that rppd, which scales with the current as the tails' saturation voltage does.

## Start-up and loop

The core has a zero-current state. A weak PMOS pulls `kick` high while the diode node is low, and `mkick` then pulls pgate down into the diode. Once the diode node rises, `msense` pulls `kick` low and `mkick` turns off.

The loop feeds back positively, so it is stable while its gain stays below one at every frequency. The cell is built as `bias_body`, whose diode and gate ports `bias` joins. `benches/bias.sp` opens them (a 1e9 H inductor closes the loop at DC only), keeps a copy of M2 on the diode side as load, and prints the peak loop gain. A second run ramps the supply from zero in 10 us with both receive tails as load, and prints the supply at which a tail passes half its final current and the tail's peak-to-peak ripple over the last 5 us. If the core does not start, the tail never passes that level and the measure fails.

| Corner | Peak loop gain, dB | Supply at half the tail current, V | Tail current, mA | Ripple, % |
|---|---|---|---|---|
| tt | -4.73 | 0.55 | 1.96 | 0 |
| ss_hot | -4.65 | 0.57 | 2.02 | 0 |
| ss_cold | -4.52 | 0.58 | 1.49 | 0 |
| ff_cold | -4.82 | 0.51 | 2.19 | 0 |
| ff_hot_low | -4.77 | 0.50 | 2.76 | 0 |
| ss_passives_bcs | -4.32 | 0.59 | 1.73 | 0 |
| ff_passives_wcs | -5.04 | 0.50 | 1.91 | 0 |
| ss_high_cold | -4.60 | 0.60 | 1.62 | 0 |

The peak is the DC value at every corner, so the loop has no peaking. Note that the core also started in simulation with `mkick` removed, through leakage and the fixed share that reaches M2's cascode through vcm. The start-up branch is kept because that path is not guaranteed.

## Design failures

### Constant-gm core at the input length

The first core used M1 as one 10/0.2 um finger of the input device. Its gm x Rset moved by 8% between ss and ff, because M2 sat close to triode under its cascode, and the gain spread over the corners and crossings was 1.55 to 2.06. At l 0.5 um the core holds within 3% over process.

### Supply sensitivity

Without the cascode the core current moved by 13% between 1.08 and 1.32 V, through M2's output conductance. A cascode on vcm cut it to about 5%.

### Pure constant-gm current

With the whole receive reference from the core, the amplifier drew 6.1 mA at ff_hot_low against 3.8 mA at tt, the inputs went 48 mV into triode and the gain fell to 1.21. A fixed share of the bench current, 30% and then 40% at tt, limits the rise.
