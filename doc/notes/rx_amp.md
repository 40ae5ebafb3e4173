# Receive amplifier

`rx_amp` in `cells/rx_amp.sp` has two NMOS input pairs on shared rppd loads, with no cascode. The line pair takes A+ against B+ and the balance pair takes B- against A-, so the launch is common mode at each pair and the far-end signal gives an output of gain x ((gap - gan) - (gbp - gbn)). The tails come from `vbrx`, which the bias cell derives from a constant-gm core, and the gates sit on `vcm`, which is one input Vgs above the tail voltage (see the bias notes).

## Sizes

| Device | Size | Reason |
|---|---|---|
| loads | rppd 8 x 6.3 um, about 210 ohm | about 0.4 V of drop at tt for a gain near 1.95 |
| input pairs | 100/0.2 um, 10 fingers | 20 um2 a device for about 5 mV of output offset sigma. The higher gm/Id of the wider device buys the gain at ff_hot_low |
| tails | 640/0.5 um, 64 fingers | 16 times the receive reference. The low current density keeps the tail's saturation voltage near 0.15 V |

The stack at 1.08 V is the load drop (0.40 V at tt, up to 0.55 V at ff_hot_low), the input device and the tail (0.19 to 0.26 V).

## Results

The figures are from `signoff sim signoff/sawdex.toml rxamp --corner tt,ss_hot,ss_cold,ff_cold --samples 0` and `signoff sim benches/crossings.toml rxamp --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs,ss_high_cold --samples 0`, on the schematic, with the slicers of the tree at the time (about 93 fF a side for both) as load and their clocks running rail to rail. With the present slicers (about 85 fF a side for both at tt) the bandwidth is 4.82, 4.67, 4.44 and 5.00 GHz at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/sawdex.toml rxamp` on the working tree after c316347). The saturation margin is the least vds - vdsat of every biased device of the amplifier and the bias cell.

| Corner | Gain | Bandwidth, GHz | Least saturation margin, mV | Input pair margin, mV | Load drop, mV | Output common mode, V | Amplifier current, mA |
|---|---|---|---|---|---|---|---|
| tt | 1.974 | 4.39 | 79 | | 409 | 0.79 | 3.84 |
| ss_hot | 1.815 | 4.60 | 65 (tails) | 186 | 473 | 0.61 | 4.01 |
| ss_cold | 1.905 | 3.97 | 69 | | 329 | 0.75 | 2.82 |
| ff_cold | 2.099 | 4.65 | 90 | | 412 | 0.91 | 4.29 |
| ff_hot_low | 1.745 | 5.80 | 65 (tails) | 91 | 537 | 0.54 | 5.51 |
| ss_passives_bcs | 1.789 | 4.80 | 60 (tails) | | 313 | 0.77 | 3.26 |
| ff_passives_wcs | 2.239 | 3.84 | 101 | | 438 | 0.88 | 3.76 |
| ss_high_cold | 2.062 | 3.82 | 91 (tails) | 605 | 366 | 0.95 | 3.14 |

The gain row (1.7 to 2.3) holds at every corner and crossing, with 0.045 to spare at ff_hot_low and 0.061 at ff_passives_wcs. The output common mode, which is the slicers' input common mode, spans 0.54 to 0.95 V.

The output offset from 30 fixed-seed samples at tt (`--samples 30`) has a sigma of 4.79 mV against the 8 mV of the own row `rx_offset`.

With the slicers replaced by 60 fF a side (two slicers of about 30 fF each) the bandwidth at tt is 5.1 GHz, with 30 fF a side 6.1 GHz, and with no slicer 7.7 GHz. These three figures come from a copy of the bench and are not printed by it.

## Lane and port

The whole lane was run with this amplifier, the bias cell and the coupling of this tree (`signoff sim signoff/sawdex.toml lane` and the crossings), on the schematic, with the slicers of the tree at the time.

| Corner | Errors | Eye height, mV | Eye width, UI | Power, mW | Start offset, mV |
|---|---|---|---|---|---|
| tt | 0 | 182.0 | 0.780 | 36.04 | 4.04 |
| ss_hot | 0 | 147.7 | 0.752 | 29.14 | 2.97 |
| ss_cold | 0 | 169.1 | 0.739 | 27.68 | 2.94 |
| ff_cold | 0 | 176.4 | 0.758 | 43.71 | 7.41 |
| ff_hot_low | 0 | 125.9 | 0.780 | 33.91 | 4.87 |
| ss_high_cold | 0 | 203.2 | 0.729 | 38.91 | 2.74 |

The start offset row holds at tt only. At ff_cold the previous amplifier read 6.87 mV.

| Corner | Echo rejection, dB | Return loss, dB | Far-end reflection, dB |
|---|---|---|---|
| tt | 34.9 | -11.9 | -13.3 |
| ss_hot | 27.9 | -12.6 | -12.6 |
| ss_cold | 28.4 | -12.7 | -12.7 |
| ff_cold | 28.9 | -10.8 | -13.2 |

## Design failures

### First constant-gm version

The first uncascoded version had 125 ohm loads, 3.2 mA tails and 160/0.2 um inputs, with a constant-gm core whose M1 was one input finger. It drew 7.4 mA at tt and 9.2 mA at ff_cold. Its gain ran from 1.64 (ss_hot, 17 mV of saturation margin) to 2.27 (ff_passives_wcs), and at ff_hot_low the inputs were in triode and the response had no -3 dB point. Each gate loaded its coupling capacitor with 538 fF in the far-end case.

### Drop of 0.3 V

The input device's gds is about 5.5% of its gm at l 0.2 um and still 4.7% at 0.4 um, and the two input drains on each output take about a fifth of the gain. With 150 ohm and 2 mA a side the gain would need a gm/Id of about 16, which only a much wider device reaches. The load was raised to about 210 ohm for a drop of 0.41 V at tt.

### Gain at ff_hot_low

Where the stack has less than about 80 mV of input saturation margin, the inputs' gds rises steeply and the gain falls although gm rises. With 8 fingers the gain was 1.60 at ff_hot_low (input gds 1.39 mS, load 180 ohm). Ten fingers, 64 tail fingers with a lower tail voltage and a larger fixed share in the bias (see the bias notes) brought it to 1.745.

### Bandwidth, three attempts

The plan's 7 GHz is not reached with the slicers of that time, nor with the present ones, and a copy of the bench puts it at 5.1 GHz with two slicers of 30 fF an input.

| Attempt | Bandwidth at tt | What else moved |
|---|---|---|
| 125 ohm loads, 3.2 mA tails, 160/0.2 um inputs | 6.15 GHz | 7.4 mA, 538 fF at each gate in the far-end case, gain 1.64 at ss_hot |
| 200 ohm loads, 2 mA tails, 80/0.2 um inputs | 4.95 GHz | gain 1.60 at ff_hot_low |
| 210 ohm loads, 2 mA tails, 100/0.2 um inputs (kept) | 4.39 GHz | every gain within its row |

The output node carries two input drains a side, and the gain needs about 0.4 V of drop, so the gain-bandwidth product is near 9 GHz with the slicers as load. A cascode would lift it, but it does not fit in 1.08 V with the tail and input margins above.

### Output offset

The cascoded amplifier had 8.88 mV of output offset sigma with 80/0.13 um inputs. At l 0.2 um the halo implant adds less mismatch, and with 20 um2 a device the sigma is 4.79 mV.

### Gate load and the far-end reflection

Without cascodes each input's gate-drain capacitance carries five times the gate's own share of the far-end input, because the gate sees a quarter of the differential input and the opposite output swings twice the input. Each gate then loads its coupling capacitor with about 320 fF in the far-end case, against 160 fF for the cascoded amplifier. At a silent far end this load shows at the pins, and the far-end reflection at ss_hot rose from -14.1 dB to -12.6 dB (-12.9 dB with the former 600 fF coupling capacitors). Neutralising capacitors would have to be 1.7 times the gate-drain capacitance and would add that much to each output, so they were not used.

Three more attempts on the drawn core (port bench on the extraction, four corners) all missed the -13.98 dB that the own row holds:

| Attempt | Far-end reflection | What else moved |
|---|---|---|
| 80/0.13 um inputs, replica at 0.13 um, 96 tail fingers, 6.5 um loads | -13.61 to -13.87 dB | output offset 8.14 mV sigma, over its 8 mV row |
| the same with 600 fF coupling capacitors | -13.74 to -14.00 dB | coupling corner 56.9 MHz at ff_cold, over its 50 MHz row |
| 80/0.2 um inputs, 96 tail fingers, 6.75 um loads | -13.26 to -13.45 dB | gain 1.658 at ff_hot_low, under its 1.7 row |

The amplifier was kept as above (100/0.2 um inputs), whose reflection is -12.97 dB at ss_hot on the extraction. The reflection is listed as unmet. The lane's eye rows hold at every corner with it.
