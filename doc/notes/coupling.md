# AC coupling

`coupling` in `cells/coupling.sp` has one 1 pF cmim capacitor (26 x 26 um) and one rppd bias resistor to vcm (1 x 20 um, about 5 kohm) for each of the four amplifier inputs. The bottom plate (MINUS) faces the bridge and the top plate (PLUS) the gate. The plate parasitic of 12 fF is estimated at the bridge side.

## Results

The figures are from `signoff sim signoff/sawdex.toml coupling --corner tt,ss_hot,ss_cold,ff_cold --samples 0` and the crossings of `benches/crossings.toml`, on the schematic, with rx_amp and both slicers as load and the slicer clocks running rail to rail. The corner is the highest of three drives: A+ alone, the far-end case and the launch case.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|
| corner_mhz | 27.9 | 22.9 | 23.4 | 34.3 | 33.3 | 34.3 | 23.4 | 23.5 | at most 50 |
| through at 1 GHz, far-end case | 0.75 | 0.78 | 0.78 | 0.72 | 0.73 | 0.75 | 0.76 | 0.78 | |
| through at 1 GHz, launch case | 0.93 | 0.93 | 0.94 | 0.92 | 0.91 | 0.92 | 0.94 | 0.94 | |

## Design failures

### Plate orientation

The draft's comment placed the bottom plate at the bridge, while the instances put the bridge on PLUS, which is the kit's top plate. The instances now put the gate on PLUS and the bridge on MINUS.

### Divider loss

The draft assumed 40 to 60 fF at each gate. With the draft amplifier the far-end case loaded each gate with 300 fF, because the inputs were 110 um wide, and only 0.66 of the far-end signal reached the gates at 1 GHz. The cascoded amplifier that followed loaded each gate with about 160 fF, so 0.78 reached it.

### Miller load of the uncascoded amplifier

Without cascodes each input's gate-drain capacitance sees the output swing, five times the gate's own share of the far-end input, and each gate loads the divider with about 320 fF. The capacitors were raised to 1 pF and the bias resistors lowered to about 5 kohm, which keeps about three quarters of the far-end signal and the corner near 30 MHz.
