# Receive amplifier

`rx_amp` in `cells/rx_amp.sp` has two NMOS input pairs on shared rppd loads. The line pair takes A+ against B+ and the balance pair takes B- against A-, so the launch is common mode at each pair and the far-end signal gives an output of gain x ((gap - gan) - (gbp - gbn)). One cascode per output side, with its gate on vdd, carries the current of both pairs into the load.

## Sizes

| Device | Size | Reason |
|---|---|---|
| loads | rppd 6 x 4.45 um, about 200 ohm | 2.1 mA a side puts the output near vdd - 0.43 V |
| cascodes | 34/0.13 um, 8 fingers, gate on vdd | keep the input drains off the slicer node. Wider ones raise mid but lower the bandwidth |
| input pairs | 80/0.13 um, 8 fingers of 10 um | wide fingers lower the threshold for tail headroom. 10.4 um2 a device for offset |
| tails | 200/0.5 um, 20 fingers | 20 times the 10/0.5 um bias reference, about 2 mA each |

## Results

The figures are from `signoff sim signoff/sawdex.toml rxamp coupling --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, on the schematic, with both final slicers as load.

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| gain at 1 GHz | 2.078 | 1.742 | 2.163 | 2.115 | 1.7 to 2.3 |
| bandwidth_ghz | 5.40 | 5.63 | 5.49 | 5.38 | at least 7 (plan) |
| output common mode, V | 0.769 | 0.680 | 0.697 | 0.898 | about vdd - 0.4 |
| amp current, mA | 4.22 | 3.55 | 3.44 | 4.58 | about 4 |
| tail voltage, V | 0.224 | 0.144 | 0.106 | 0.331 | |
| mid (cascode source), V | 0.422 | 0.309 | 0.289 | 0.563 | |
| gate capacitance, far-end case, fF | 162 | 150 | 158 | 171 | |
| launch case, output peak, mV | 11.9 | 5.9 | 8.8 | 12.6 | |

The launch case drives A = B on each wire with 200 mV a side. Each pair's input stays below 0.1 mV and the output moves by about 10 mV, which comes from the slicers' kickback and not from steering.

The output offset from mismatch was not simulated. A Pelgrom estimate gives 1.2 mV of threshold sigma for each input device, so the four inputs give about 5 mV sigma at the output, ahead of the loads.

## Design failures

### Bandwidth with the real slicers

The first draft had no cascodes, with 110 um inputs and slicers estimated at 25 fF an input. With the two slicer instances as load the bandwidth was 5.1 GHz at tt and 4.6 GHz at ss_cold. The tracking slicer loads each output with 37 to 47 fF and the holding one with 19 fF, and the four 110 um input drains added about 130 fF. The inputs' gds at 0.13 um also took about a quarter of the gain, so the inputs had to be wide to reach 1.95. A resistive-load pair with a 0.4 V drop has a gain of about gm/Id x 0.2 V, so narrower inputs lose gain faster than they gain bandwidth (60 um gave 1.72 and 6.6 GHz).

The cascodes fix both. The output sees one 34 um cascode drain a side, and the load is no longer shunted by the inputs' gds. The gain-bandwidth product at tt rose from 10 GHz to 14.6 GHz.

### Gain at ss_hot with the cascodes

With the cascode gates on vdd, mid sits at vdd less about 0.77 V (the cascode's threshold includes body effect). At ss_hot the inputs then have only 0.16 V across them against a saturation voltage of 0.18 V, and the gain falls to 84% of tt instead of 94% for the draft. Centring the gain at 1.95 at tt left 1.64 at ss_hot. Widening the cascodes or lengthening them to 0.2 um raises mid and restores ss_hot, but costs 10 to 15% of bandwidth. The gain is therefore centred at 2.09 at tt, which leaves ss_hot at 1.75 and ss_cold at 2.18.

### Remaining misses

With the earlier slicer the bandwidth was 6.87 GHz at ss_cold and 6.94 GHz at ss_hot, 1 to 2% under 7 GHz. The tails sit at 0.11 V at ss_cold, where the tail mirror needs about 0.18 V to be saturated, so the current drops to 3.44 mA. The receive common mode from `bias` is two thirds of vdd (0.72 V at 1.08 V), which leaves about 0.36 V for the tail, the input and the cascode together. A cascode bias pin a little below vdd with a higher receive common mode, or a separate cascode supply, would give both headroom and bandwidth.

### Output offset over the budget

A mismatch run of 30 fixed-seed samples at tt (`signoff sim signoff/sawdex.toml rxamp --samples 30`, schematic, with the 24 um slicers as load) gave an output offset sigma of 8.88 mV against the plan's budget of 8 mV. The input pairs had been sized with a threshold coefficient of 3.9 mV um, while the kit's mismatch models give about 7 mV um for these devices. Three attempts were recorded, each in the same run:

| Attempt | Output offset sigma | What else moved |
|---|---|---|
| loads at 9 x 6.68 um, 2.25 times the area | 8.70 mV | nothing, so the loads are not the source |
| input pairs at l = 0.2 um, 1.5 times the area | 4.40 mV | gain at ss_hot fell to 1.13, the inputs entering triode under the cascodes |
| as above, with 48 um cascodes at l = 0.2 um | not run | gain at ss_hot 1.57 and bandwidth 4.6 GHz at tt |

The amplifier was left as it was, and the row `rx_offset` of the project's own configuration stays open with 8.88 mV. The cause is the headroom at 1.08 V with the cascode gates on vdd, which leaves no room for longer inputs. A cascode bias below vdd from the bias cell, or a lower receive common mode with a tail of lower current density, would let the inputs grow.

### Bandwidth with the final slicers

With an earlier slicer the cascoded amplifier reached 6.9 to 7.3 GHz. The final slicers (24 um inputs at l = 0.2 um, about 45 to 50 fF an input while tracking) bring it to 5.4 to 5.6 GHz, below the plan's 7 GHz. The lane still reaches eye widths of 0.75 UI at every corner.
