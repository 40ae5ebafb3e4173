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

The preamplifier moves the latch's tracking pair to its own output common mode, about vdd - 0.38 V at tt, whatever the receive amplifier delivers. Its loads of about 435 ohm and its tail of twenty bias fingers are sized for speed rather than gain. The latch takes a bit when the preamplifier's output has crossed zero, and behind one slow pole that crossing comes later after a long run than after a toggle, so the preamplifier's pole sets how far the sampling instant moves with the bits before it. At 1.08 V the pair needs about 0.5 V of Vgs at the bottom of the input range, so the mirrored tail sits in triode with about 50 mV across it at ss_hot and passes about 0.85 mA of its 2 mA. Because the preamplifier is not clocked, its tail node does not move with the clock, so vbn carries no clock kickback.

While tracking, the extra loads lower the latch's load resistance so that the previous decision (about 0.85 V) decays within the tracking phase, and the hold keeps the full load for its loop gain. The PMOS switches turn off just after the clock crossing. They are 14 um wide because their drain junctions hang on the outputs through the 87 ohm resistors during the hold, where they slow the regeneration.

Two sets of cmim capacitors neutralize the gate-drain overlap of the two input pairs. Each capacitor joins an input to the output that moves in phase with it. They cancel the kickback of a full reversal at the start of tracking and most of the Miller part of the input capacitance. The input pair's capacitors are about 14 fF, above the pair's overlap, so they also cancel most of the preamplifier's Miller capacitance at the input.

## Testbench

`benches/slicer.sp` drives the slicer through 210 ohm with 40 fF a side, which stands in for the receive amplifier, and loads each output with 10 fF. The input common mode is taken from the receive amplifier's operating point at each corner. A second slicer on the other clock phase shares the inputs, as in the lane end. The clock is a rail-to-rail trapezoid with 25 ps edges from 10 to 90% through 50 ohm.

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
| track_delay_ps | small-signal tracking delay, the group delay from the input to the output at 2.5 GHz while tracking |
| supply_track_ma, supply_hold_ma, supply_ma | supply current in each phase and over a cycle, at the middle common mode |

Run it with `signoff sim signoff/sawdex.toml slicer --corner tt --samples 0`. The offset row needs `--samples 30`. The crossings of the specification's ranges run with `signoff sim benches/crossings.toml slicer --samples 0`.

## Results

From `signoff sim benches/crossings.toml slicer --samples 0 -j 2` on the working tree after c316347, on the schematic, run at the four corners of the specification and at the five crossings of `benches/crossings.toml`. The slicer decision row (at most 100 ps) is met at all nine.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|---|
| amp_drop_mv | 409 | 473 | 329 | 412 | 537 | 313 | 438 | 366 | 464 |
| decision_ps | 49.5 | 90.5 | 73 | 32.5 | 66 | 74.5 | 31 | 43 | 95.5 |
| swing_mv | 999 | 836 | 937 | 1006 | 784 | 906 | 1052 | 1121 | 820 |
| swing_90ps_mv | 938 | 640 | 745 | 999 | 732 | 716 | 1028 | 1064 | 578 |
| input_ff | 42.4 | 41.2 | 40.9 | 45.2 | 43.7 | 42.6 | 43.0 | 40.5 | 41.5 |
| input_hold_ff | 42.1 | 40.9 | 40.5 | 45.0 | 43.5 | 42.4 | 42.7 | 40.2 | 41.3 |
| kickback_mv | 1.47 | 1.53 | 1.62 | 2.79 | 2.71 | 2.02 | 1.94 | 2.29 | 2.32 |
| track_delay_ps | 33.4 | 37.6 | 36.7 | 30.1 | 31.9 | 32.3 | 34.2 | 35.3 | 33.2 |
| supply_ma | 4.41 | 2.73 | 3.02 | 5.99 | 3.82 | 3.25 | 5.45 | 4.70 | 2.91 |

At the hot corners the slowest decision is at the bottom of the common-mode range, where the preamplifier tail is deepest in triode. At ss_hot_bcs the decisions take 95.5, 92 and 89.5 ps from the bottom to the top of the range, and at ss_hot 90.5, 87.5 and 85 ps. Elsewhere the three differ by 1.5 ps or less. The previous version, with its higher preamplifier gain, decided in 80 ps at ss_hot and 83.5 ps at ss_hot_bcs, with the clock edges then used (25 ps from 0 to 100%).

Over 30 mismatch samples at tt the offset has a sigma of 4.93 mV (4.45 mV for the previous version), against the specification's 6 mV, and the decisions take 47 to 49.5 ps (`signoff sim signoff/sawdex.toml slicer --corner tt --samples 30` on commit c316347, with the clock edges then used, 25 ps from 0 to 100%). Mismatch runs of 30 samples at the two slow hot corners, with the present edges, gave the figures below. Their offset sigma is not a row, because the specification holds the offset at tt.

| Corner | decision_ps over 30 samples | offset sigma |
|---|---|---|
| ss_hot | 89 to 93.5, every toggle resolved | 6.49 mV |
| ss_hot_bcs | 93 to 98 where resolved; 18 samples do not resolve the toggle within the hold at the bottom of the common-mode range | 7.54 mV |

The runs were `signoff sim signoff/sawdex.toml slicer --corner ss_hot --samples 30` and `signoff sim benches/crossings.toml slicer --corner ss_hot_bcs --samples 30` on the working tree after 5ac30d0. The lower preamplifier gain at 1.08 V and 100 C (about 1.55) leaves the latch a smaller input at the crossing, so both figures are worse than the previous version's (78.5 to 85.5 ps with every toggle resolved, and 5.16 and 5.76 mV). In one failing sample the latch reached about 0.28 V of the 0.41 V needed 89 ps into the hold at vdd - 0.50 V, and its offset moved by only 0.7 mV over the 80 mV of common mode, so the miss is the decision's speed, not a shift of the threshold. A 30/0.2 um preamplifier pair resolved all 30 samples at ss_hot_bcs (90 ps nominal, 6.05 mV of offset sigma), but its input capacitance cut the eye at the slicer input by 18 to 23 mV at ss_cold and ss_hot in a replay of the receive path, so it was not kept. The case is listed in signoff/pending.

## Effects on the lane

Each slicer draws 4.41 mA at tt, 0.76 mA more than the previous version, so one end draws about 1.8 mW more. The two slicers together load each receive amplifier output with about 85 fF at tt and 90 fF at ff_cold, and the receive amplifier's bandwidth with them as load is 4.44 to 5.00 GHz over the four corners (rxamp bench on the working tree after c316347, schematic).

The small-signal tracking delay (track_delay_ps) is 30 to 38 ps over the corners. A bit after a long run is taken earlier than that, so it is not the sampling instant of every bit. The lane places each clock crossing 25 ps after the eye centre, in the middle of the placements that decide every bit at the slow corners (The sampling instant moved with the bits before it, below).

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

### The sampling instant moved with the bits before it

The previous version had 870 ohm preamplifier loads on a 1 mA tail, a pole near 37 ps at tt and 44 ps at ss_hot behind the receive amplifier's 4.3 to 4.9 GHz, and 12 fF of input neutralization. The lane placed each clock crossing 43 ps after the eye centre, its small-signal tracking delay at tt. Once the lane bench clocked its counted pass at the eye centre that the pass itself measured, with 25 ps clock edges read from 10 to 90%, it made one error at ss_cold (near end, an isolated one between zeros, held at -46.5 mV) and one at ss_hot (far end, -10.6 mV). The runs were `signoff sim signoff/sawdex.toml lane` at each corner on commit 9165105, txcore extracted. A bit after a long run reached the latch later than a bit after a toggle, because the slow pole's output started further from zero, so the placements that decided every bit were only a few ps wide.

The receive path was then replayed from the bridge nodes of one lane run a corner (the coupling, the receive amplifier, both slicers and the bias cell, schematic, each bridge node driven with its recorded waveform), with the clock crossing swept after the eye centre that the replay measured. The replay script is not part of the project. It reproduced both errors of the lane at the same placements. The slicer bench figures in the table below were taken with the clock edges then used, 25 ps from 0 to 100%.

| Slicer | No error at ss_hot | No error at ss_cold | decision_ps at ss_hot | Offset sigma at tt |
|---|---|---|---|---|
| previous version | none from 25 to 55 ps (the far end erred at each) | 25 to 40 ps | 80 | 4.45 mV |
| preamplifier loads 435 ohm | 15 to 45 ps | not run | 92 | 5.74 mV |
| loads 435 ohm, source degeneration of 570 ohm and 65 fF between split tails | 15 to 40 ps | not run | 88 | 5.80 mV |
| loads 435 ohm and a 2 mA tail | 15 to 45 ps | 10 to 43 ps | 89 | 4.94 mV |

Placements below 15 ps were not tried at ss_hot in this comparison. The last row is the design, with the input neutralization raised from 12 to 14 fF, which lowered the kickback at tt from 2.7 to 1.5 mV and the input capacitance from 44.1 to 42.4 fF.

The lane had placed each crossing one small-signal tracking delay of the slicer at tt after the eye centre, which is 33.4 ps for this design. The replay of the design decided every bit from 4 to 42 ps at ss_cold and from 10 to 46 ps at ss_hot, and made errors at 5 and 48 ps at ss_hot. At tt and ff_cold the same design with 12 fF of neutralization decided every bit from 0 to 40 ps and erred at 50 ps, and nothing between was tried. At 33 ps the late side of ss_cold keeps only about 9 ps, and the lane run at 43 ps made one error there (near end, held at -45.0 mV; lane bench with the crossing 43 ps after the centre, working tree after c316347, txcore extracted). The lane therefore places each crossing 25 ps after the eye centre, the middle of the span that decides every bit at both slow corners.

## Common mode read from a vector that was not saved

When the bench first took its input common mode from the receive amplifier's operating point, the `save` line did not list the amplifier's outputs, so `v(ampp)` did not exist. ngspice printed an error for every line that used it, and the three decision runs went on at a stale level while the bench still printed `decision_ps`. signoff refused the run at ss_hot, where the decision line was missing, but the other corners printed figures from the wrong common mode. The amplifier's outputs are now saved, and each run prints the common mode it used (`amp_drop_mv`). The logs of the eight-corner run that followed hold no `Error:` line.
