# Slicer design notes

The slicer is `slicer` in `cells/slicer.sp`, a CML latch behind a resistively loaded preamplifier. The preamplifier is an NMOS pair on rppd loads with a tail mirrored from vbn, and it is not clocked. Its outputs drive the latch's tracking pair. The latch has rppd loads, a cross-coupled pair, and one clock device under each pair as its switched tail, with no current source below it. The latch tracks while clkp is high and holds while clkn is high. Two PMOS switches on clkn add a second rppd load to each output while the latch tracks.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | receive amplifier output, common mode vdd - 0.45 V to vdd - 0.25 V |
| clkp, clkn | input | rail-to-rail half-rate clock through 50 ohm. Tracking while clkp is high |
| outp, outn | output | held decision, about 0.8 to 1 V differential once settled |
| vbn | input | gate line from the bias mirror, for the preamplifier tail |

## How it works

Each tail is a clock device driven rail to rail, so the latch pair's source sits within about 40 mV of vss in the hold. A current source below it would take 0.1 to 0.15 V that the latch does not have at 1.08 V, since its gates sit at the output common mode, about 0.35 V below vdd. Each phase therefore draws what its pair and its loads allow, which is why the current rises at the fast corners.

The preamplifier gives a gain of 1.6 to 2.3 ahead of the latch and moves the latch's tracking pair to its own output common mode, about vdd - 0.25 V, whatever the receive amplifier delivers. Because it is not clocked, its tail node does not move with the clock, so vbn carries no clock kickback.

While tracking, the extra loads lower the latch's load resistance to about 40%, from about 360 ohm to 130 to 155 ohm. The previous decision (about 0.85 V) then decays with a time constant of 10 to 12 ps instead of about 29 ps, and the hold keeps the full load for its loop gain. The PMOS switches turn off just after the clock crossing.

Two sets of cmim capacitors neutralize the gate-drain overlap of the two input pairs. Each capacitor joins an input to the output that moves in phase with it. They cancel the kickback of a full reversal at the start of tracking and most of the Miller part of the input capacitance.

## Testbench

`benches/slicer.sp` drives the slicer from a 150 ohm source with 40 fF a side, which stands in for the receive amplifier, and loads each output with 10 fF. A second slicer on the other clock phase shares the inputs, as in the lane end. The clock is a rail-to-rail trapezoid with 25 ps edges through 50 ohm.

The bench first finds the input offset by bisection. It then holds the latch for 1 ns after a 50 mV input and reads the settled swing. The decision run drives 50 mV for two cycles, then toggles by 20 mV about the offset every cycle, so each decision follows a full-swing decision of the other sign. A decision is timed from the clock crossing to half the settled swing, at vdd - 0.45 V, vdd - 0.35 V and vdd - 0.25 V of input common mode, and the slowest is printed.

| Figure | Meaning |
|---|---|
| offset_mv | input offset, signed, at vdd - 0.35 V |
| swing_mv | differential output after 1 ns of hold |
| swing_90ps_mv | the same, 90 ps into the hold |
| decision_ps | slowest decision over the common-mode range |
| input_ff, input_hold_ff | input capacitance a side at 5 GHz while tracking and while holding, largest over the range |
| kickback_mv | largest difference between the input and its source, read from 70 ps after each data edge |
| track_delay_ps | group delay from the input to the output at 2.5 GHz while tracking |
| supply_track_ma, supply_hold_ma, supply_ma | supply current in each phase and over a cycle, at vdd - 0.35 V |

Run it with `signoff sim signoff/sawdex.toml slicer --corner tt --samples 0`. The offset row needs `--samples 30`.

## Results

From `signoff sim benches/crossings.toml slicer --samples 0`, on the schematic. The crossing configuration includes the four corners of the specification.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold |
|---|---|---|---|---|---|---|---|---|
| decision_ps | 49.5 | 90.5 | 76.5 | 34 | 69 | 86.5 | 30.5 | 41 |
| swing_mv | 929 | 829 | 855 | 922 | 797 | 813 | 954 | 1028 |
| swing_90ps_mv | 908 | 591 | 689 | 946 | 716 | 615 | 982 | 1034 |
| input_ff | 27.3 | 25.7 | 26.3 | 29.1 | 28.0 | 26.7 | 28.6 | 26.4 |
| input_hold_ff | 27.3 | 25.6 | 26.1 | 29.2 | 28.0 | 26.7 | 28.5 | 26.3 |
| kickback_mv | 0.14 | 0.43 | 0.44 | 0.42 | 0.35 | 0.21 | 0.36 | 0.58 |
| track_delay_ps | 32.7 | 36.1 | 36.2 | 29.9 | 30.6 | 32.0 | 33.8 | 34.7 |
| supply_ma | 3.65 | 2.39 | 2.34 | 5.19 | 3.33 | 2.46 | 4.77 | 3.98 |

The slowest decision is always at the bottom of the common-mode range, vdd - 0.45 V, where the preamplifier tail is in triode. At ss_hot the decisions take 90.5, 85.5 and 84.5 ps from the bottom to the top of the range.

Over 30 mismatch samples at tt the offset has a sigma of 4.50 mV, against the specification's 6 mV. The decision time over the same samples stays between 48.5 and 50.5 ps.

## Effects on the lane

Each slicer draws 3.65 mA at tt, against about 1.9 mA for the first cut, so one end draws about 4 mW more.

The input capacitance is nearly the same in both phases, because the preamplifier isolates the latch. The two slicers together load each receive amplifier output with about 53 fF, against 93 fF for the first cut.

The latch holds its input as it was about 33 ps (tt) to 36 ps (slow corners) before the clock crossing, against about 21 to 24 ps for the first cut. A bench that places the clock crossing at the centre of the eye at the slicer input therefore samples that much early.

The lane bench, run unchanged with this slicer (`signoff sim signoff/sawdex.toml lane`, and `benches/crossings.toml` for the crossings), gave these figures on the schematic.

| Corner | errors | eye_height_mv | eye_width_ui | power_mw | start_offset_mv |
|---|---|---|---|---|---|
| tt | 0 | 190.9 | 0.846 | 40.63 | 3.33 |
| ss_hot | 0 | 131.8 | 0.807 | 31.07 | 2.95 |
| ss_cold | 0 | 171.9 | 0.815 | 30.48 | 3.52 |
| ff_cold | 0 | 188.5 | 0.815 | 51.75 | 7.84 |
| ff_hot_low | 0 | 107.5 | 0.821 | 36.07 | 3.91 |
| ss_passives_bcs | 0 | 134.1 | 0.822 | 30.94 | 5.16 |
| ff_passives_wcs | 0 | 254.3 | 0.812 | 50.58 | 5.12 |
| ss_high_cold | 0 | 256.5 | 0.826 | 45.65 | 5.11 |

The lane at 12.5 Gb/s made no error at tt either (eye 163.5 mV, 0.788 UI). With these slicers as load, the receive amplifier bench of this tree gives 7.6 GHz of bandwidth at tt and 7.2 to 7.9 GHz over the four corners, against 5.4 GHz with the first cut.

## Design failures

### The first rail-clocked draft never regenerated

The draft kept the vbn tail under the clock switches, with an 8 um latch pair and rail-to-rail clocks. At ss_hot the tail was in triode at 1.16 mA, the loop gain was near 1, and the output was 0.9 mV after a 1 ns hold. Its bench also stopped in the control script. The fix removed the current source from under the latch and made the clock devices the tails.

### Kickback cancelled half the input

With the clock devices as tails, a 12/0.25 um tracking pair, a 20 um latch pair and 420 ohm loads, no 20 mV toggle was resolved at ss_hot. The full reversal of the outputs at the start of tracking coupled back through the tracking pair's gate-drain overlap and moved the -20 mV input to about -9 mV at the clock crossing. The neutralization capacitors fixed the input (the kickback figure fell from 15 mV for the first cut to 3.5 mV).

### The latch alone was too slow at 1.08 V

With neutralization, a 16/0.13 um tracking pair and 300 ohm loads, the latch decided in 65.5 ps at tt but not at ss_hot, nor at vdd - 0.45 V at ss_cold and ss_passives_bcs. At ss_hot the output reached only 194 to 385 mV of the 409 mV needed 100 ps after the crossing. Two causes add up there. The previous decision decays with the load's time constant of about 27 ps, so at the bottom of the common-mode range the 20 mV input barely outweighs it at the crossing. The hold regenerates with a time constant near 30 ps, because the latch pair's gates sit only 0.3 to 0.35 V below vdd, and its 0.46 V threshold at 0.13 um and 100 C leaves about 0.2 V of overdrive. A wider latch pair adds about 2.9 fF a side for each 0.29 mS, so resizing does not get the time constant much below 25 ps. A CML output buffer after the latch, which kept the 10 fF load off the latch, reached 104 to 107 ps on three of the four decisions at ss_hot and did not resolve the fourth.

The fix adds the preamplifier, which raises the signal at the crossing, and the extra loads while tracking, which clear the previous decision. Without the preamplifier the extra loads alone brought the output at ss_hot to 0.69 of half the swing at 100 ps.
