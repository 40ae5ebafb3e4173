# AC coupling

`coupling` in `cells/coupling.sp` has one 600 fF cmim capacitor (20 x 20 um) and one rppd bias resistor to vcm (1 x 30 um, about 8 kohm) for each of the four amplifier inputs. The bottom plate (MINUS) faces the bridge and the top plate (PLUS) the gate. The plate parasitic of 7 fF is estimated at the bridge side.

## Results

The figures are from `signoff sim signoff/sawdex.toml rxamp coupling --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, on the schematic, with rx_amp and both slicers as load. The corner is the highest of three drives: A+ alone, the far-end case and the launch case.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| corner_mhz | 31.0 | 25.3 | 25.7 | 38.0 | at most 50 |
| through at 1 GHz, far-end case | 0.78 | 0.81 | 0.80 | 0.76 | |
| through at 1 GHz, launch case | 0.91 | 0.91 | 0.91 | 0.90 | |

## Design failures

### Plate orientation

The draft's comment placed the bottom plate at the bridge, while the instances put the bridge on PLUS, which is the kit's top plate. The instances now put the gate on PLUS and the bridge on MINUS.

### Divider loss

The draft assumed 40 to 60 fF at each gate. With the draft amplifier the far-end case loaded each gate with 300 fF, because the inputs were 110 um wide, and only 0.66 of the far-end signal reached the gates at 1 GHz. The cascoded amplifier loads each gate with about 160 fF, so 0.78 reaches it. A 1 pF capacitor with about 5 kohm would keep the corner near 30 MHz and pass about 0.86. It was not changed in this pass.
