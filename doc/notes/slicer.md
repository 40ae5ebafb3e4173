# Slicer design notes

The slicer is `slicer` in `cells/slicer.sp`, a CML latch behind a resistively loaded preamplifier. The preamplifier is an NMOS pair on rppd loads with a tail mirrored from vbn, and it is not clocked. Its outputs drive the latch's tracking pair. The latch has rppd loads, a cross-coupled pair, and one clock device under each pair as its switched tail, with no current source below it. The latch tracks while clkp is high and holds while clkn is high. Two PMOS switches on clkn add a second rppd load to each output while the latch tracks.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | receive amplifier output, common mode vdd - 0.58 V to vdd - 0.27 V over the corners |
| clkp, clkn | input | rail-to-rail half-rate clock through 50 ohm. Tracking while clkp is high |
| outp, outn | output | held decision, about 0.83 to 1.14 V differential once settled |
| vbn | input | gate line from the bias mirror, for the preamplifier tail |

## How it works

Each latch tail is a clock device driven rail to rail, so the latch pair's source sits within about 40 mV of vss in the hold. A current source below it would take 0.1 to 0.15 V that the latch does not have at 1.08 V, since its gates sit at the output common mode, about 0.35 V below vdd. Each phase therefore draws what its pair and its loads allow, which is why the current rises at the fast corners.

The preamplifier moves the latch's tracking pair to its own output common mode, about vdd - 0.43 V at tt, whatever the receive amplifier delivers. Its 870 ohm loads are sized for the slow corners at 1.08 V. There the pair needs about 0.5 V of Vgs at the bottom of the input range, so the mirrored tail sits in triode with about 70 mV across it and passes only about half of its 1 mA. The loads still give a gain near 1.9 at ss, 1.08 V, 100 C with bcs passives. Because the preamplifier is not clocked, its tail node does not move with the clock, so vbn carries no clock kickback.

While tracking, the extra loads lower the latch's load resistance so that the previous decision (about 0.85 V) decays within the tracking phase, and the hold keeps the full load for its loop gain. The PMOS switches turn off just after the clock crossing. They are 14 um wide because their drain junctions hang on the outputs through the 87 ohm resistors during the hold, where they slow the regeneration.

Two sets of cmim capacitors neutralize the gate-drain overlap of the two input pairs. Each capacitor joins an input to the output that moves in phase with it. They cancel the kickback of a full reversal at the start of tracking and most of the Miller part of the input capacitance. The input pair's capacitors are about 12 fF, slightly above the pair's overlap, because the preamplifier's gain otherwise left 1 to 2 fF of Miller capacitance at the input.

## Testbench

`benches/slicer.sp` drives the slicer through 210 ohm with 40 fF a side, which stands in for the receive amplifier, and loads each output with 10 fF. The input common mode is taken from the receive amplifier's operating point at each corner. A second slicer on the other clock phase shares the inputs, as in the lane end. The clock is a rail-to-rail trapezoid with 25 ps edges through 50 ohm.

The bench first finds the input offset by bisection. It then holds the latch for 1 ns after a 50 mV input and reads the settled swing. The decision run drives 50 mV for two cycles, then toggles by 20 mV about the offset every cycle, so each decision follows a full-swing decision of the other sign. A decision is timed from the clock crossing to half the settled swing. It must come within the 100 ps hold. The run is repeated at the receive amplifier's common mode and 40 mV to either side, and the slowest is printed.

| Figure | Meaning |
|---|---|
| amp_drop_mv | receive amplifier output common mode below vdd |
| offset_mv | input offset, signed, at the receive amplifier's common mode |
| swing_mv | differential output after 1 ns of hold |
| swing_90ps_mv | the same, 90 ps into the hold |
| decision_ps | slowest decision over the common-mode range |
| input_ff, input_hold_ff | input capacitance a side at 5 GHz while tracking and while holding, largest over the range |
| kickback_mv | largest difference between the input and its source, read from 70 ps after each data edge |
| track_delay_ps | group delay from the input to the output at 2.5 GHz while tracking |
| supply_track_ma, supply_hold_ma, supply_ma | supply current in each phase and over a cycle, at the middle common mode |

Run it with `signoff sim signoff/sawdex.toml slicer --corner tt --samples 0`. The offset row needs `--samples 30`. The crossings of the specification's ranges run with `signoff sim benches/crossings.toml slicer --samples 0`.

## Results

From `signoff sim benches/crossings.toml slicer --samples 0 -j 2`, on the schematic. The crossing configuration includes the four corners of the specification. The slicer decision row (at most 100 ps) is met at all nine.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|---|
| amp_drop_mv | 409 | 473 | 329 | 412 | 537 | 313 | 438 | 366 | 464 |
| decision_ps | 45 | 80 | 67.5 | 31 | 60.5 | 68 | 29 | 38.5 | 83.5 |
| swing_mv | 1014 | 884 | 952 | 1017 | 833 | 918 | 1069 | 1135 | 855 |
| swing_90ps_mv | 961 | 716 | 777 | 1023 | 781 | 759 | 1059 | 1088 | 671 |
| input_ff | 43.9 | 41.7 | 43.2 | 46.0 | 43.5 | 43.1 | 45.9 | 43.2 | 41.0 |
| input_hold_ff | 43.6 | 41.4 | 42.9 | 45.8 | 43.3 | 42.9 | 45.6 | 42.8 | 40.8 |
| kickback_mv | 1.86 | 1.34 | 1.60 | 3.15 | 2.65 | 2.23 | 1.67 | 1.76 | 2.01 |
| track_delay_ps | 42.8 | 46.5 | 45.3 | 39.6 | 41.5 | 41.7 | 43.4 | 44.5 | 42.8 |
| supply_ma | 3.65 | 2.46 | 2.47 | 5.12 | 3.39 | 2.68 | 4.57 | 3.91 | 2.64 |

At the hot corners the slowest decision is at the bottom of the common-mode range, where the preamplifier tail is deepest in triode. At ss_hot_bcs the decisions take 83.5, 81.5 and 80.5 ps from the bottom to the top of the range. Elsewhere the three differ by 1.5 ps or less.

Over 30 mismatch samples at tt the offset has a sigma of 4.45 mV (5.02 mV for the previous version), against the specification's 6 mV, and the decisions take 44 to 46.5 ps. Mismatch runs of 30 samples at the two slow hot corners resolved every toggle, as listed below. Their offset sigma is not a row, because the specification holds the offset at tt.

| Corner | decision_ps over 30 samples | offset sigma |
|---|---|---|
| ss_hot | 78.5 to 83 | 5.16 mV |
| ss_hot_bcs | 81.5 to 85.5 | 5.76 mV |

## Effects on the lane

Each slicer draws 3.65 mA at tt, the same as the previous version, so the power of one end is unchanged.

The two slicers together load each receive amplifier output with about 88 fF at tt and 92 fF at ff_cold.

The latch holds its input as it was about 40 ps (ff_cold) to 47 ps (ss_hot) before the clock crossing. At tt this is 43 ps, against 35 ps for the previous version, from the higher preamplifier loads and the larger latch pair. The lane bench places each clock crossing 33 ps after the eye centre, so it now samples about 10 ps early at tt. The lane bench has not been run with this version.

## Design failures

### The first rail-clocked draft never regenerated

The draft kept the vbn tail under the clock switches, with an 8 um latch pair and rail-to-rail clocks. At ss_hot the tail was in triode at 1.16 mA, the loop gain was near 1, and the output was 0.9 mV after a 1 ns hold. Its bench also stopped in the control script. The fix removed the current source from under the latch and made the clock devices the tails.

### Kickback cancelled half the input

With the clock devices as tails, a 12/0.25 um tracking pair, a 20 um latch pair and 420 ohm loads, no 20 mV toggle was resolved at ss_hot. The full reversal of the outputs at the start of tracking coupled back through the tracking pair's gate-drain overlap and moved the -20 mV input to about -9 mV at the clock crossing. The neutralization capacitors fixed the input (the kickback figure fell from 15 mV for the first cut to 3.5 mV).

### The latch alone was too slow at 1.08 V

With neutralization, a 16/0.13 um tracking pair and 300 ohm loads, the latch decided in 65.5 ps at tt but not at ss_hot, nor at vdd - 0.45 V at ss_cold and ss_passives_bcs. At ss_hot the output reached only 194 to 385 mV of the 409 mV needed 100 ps after the crossing. Two causes add up there. The previous decision decays with the load's time constant of about 27 ps, so at the bottom of the common-mode range the 20 mV input barely outweighs it at the crossing. The hold regenerates with a time constant near 30 ps, because the latch pair's gates sit only 0.3 to 0.35 V below vdd, and its 0.46 V threshold at 0.13 um and 100 C leaves about 0.2 V of overdrive. A wider latch pair adds about 2.9 fF a side for each 0.29 mS, so resizing does not get the time constant much below 25 ps. A CML output buffer after the latch, which kept the 10 fF load off the latch, reached 104 to 107 ps on three of the four decisions at ss_hot and did not resolve the fourth.

The fix adds the preamplifier, which raises the signal at the crossing, and the extra loads while tracking, which clear the previous decision. Without the preamplifier the extra loads alone brought the output at ss_hot to 0.69 of half the swing at 100 ps.

### No decision at the slow hot corner with bcs passives

At ss, 1.08 V, 100 C with bcs passives (ss_hot_bcs in `benches/crossings.toml`), the previous version, with 650 ohm preamplifier loads, 20 um PMOS switches, a 20 um latch pair and a 48 um hold clock device, resolved no 20 mV toggle within the hold at any of the three common modes. At ss_hot it took 90 ps. The preamplifier tail was in triode at about 70 mV and passed about half its current, so the preamplifier's gain fell to about 1.4, and the bcs latch loads lowered the loop gain. The latch output at the clock crossing was about 19 mV and reached 319 mV of the 387 mV needed when the hold ended.

These changes were tried in turn at ss_hot_bcs and tt.

| Change | ss_hot_bcs decision_ps | tt decision_ps | tt track_delay_ps |
|---|---|---|---|
| previous version | not resolved | 49.5 | 35.1 |
| preamplifier loads 870 ohm | not resolved at the bottom common mode, 95.5 and 94 above | 49.5 | 38.7 |
| preamplifier loads 1080 ohm | 95 | 51 | 40.9 |
| and PMOS switches 10 um | 89 | 48 | 43.3 |
| and hold clock device 64 um | 86.5 | 46.5 | 43.3 |
| and latch pair 28 um | 82.5 | 48 | 46.0 |
| preamplifier loads back to 870 ohm | 84 | 46 | 43.9 |
| and PMOS switches 14 um | 83.5 | 46 | 42.4 |
| and input neutralization 12 fF | 83 | 45 | 42.7 |

A 16 um or 9 um tracking pair, a 36 um latch pair, weaker extra loads, and a 0.7 mA tail with 1.2 kohm loads were no faster. The last row is the design. The preamplifier tail stays in triode at 1.08 V, because an NMOS pair at the bottom of the input range leaves it no more room at the current that the gain needs.

## Common mode read from a vector that was not saved

When the bench first took its input common mode from the receive amplifier's operating point, the `save` line did not list the amplifier's outputs, so `v(ampp)` did not exist. ngspice printed an error for every line that used it, and the three decision runs went on at a stale level while the bench still printed `decision_ps`. signoff refused the run at ss_hot, where the decision line was missing, but the other corners printed figures from the wrong common mode. The amplifier's outputs are now saved, and each run prints the common mode it used (`amp_drop_mv`). The logs of the eight-corner run that followed hold no `Error:` line.
