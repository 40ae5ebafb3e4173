# Slicer design notes

The slicer is `slicer` in `cells/slicer.sp`, a CML latch behind a resistively loaded preamplifier. The preamplifier is an NMOS pair on rppd loads with a tail mirrored from vbn, and it is not clocked. Its outputs drive the latch's tracking pair. The latch has rppd loads, a cross-coupled pair, and one clock device under each pair as its switched tail, with no current source below it. The latch tracks while clkp is high and holds while clkn is high. Two PMOS switches on clkn add a second rppd load to each output while the latch tracks.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | receive amplifier output, common mode vdd - 0.58 V to vdd - 0.27 V over the corners |
| clkp, clkn | input | rail-to-rail half-rate clock through 50 ohm. Tracking while clkp is high |
| outp, outn | output | held decision, about 0.84 to 1.12 V differential once settled |
| vbn | input | gate line from the bias mirror, for the preamplifier tail |

## How it works

Each latch tail is a clock device driven rail to rail, so the latch pair's source sits within about 40 mV of vss in the hold. A current source below it would take 0.1 to 0.15 V that the latch does not have at 1.08 V, since its gates sit at the output common mode, about 0.35 V below vdd. Each phase therefore draws what its pair and its loads allow, which is why the current rises at the fast corners.

The preamplifier moves the latch's tracking pair to its own output common mode, about vdd - 0.51 V at tt and vdd - 0.23 V at ss_hot, whatever the receive amplifier delivers. Its loads of about 435 ohm are sized for speed rather than gain. The latch takes a bit when the preamplifier's output has crossed zero, and behind one slow pole that crossing comes later after a long run than after a toggle, so the preamplifier's pole sets how far the sampling instant moves with the bits before it. The pair needs about 0.5 V of Vgs at the input common mode, so the tail of thirty bias fingers sits in triode: it passes 2.2 mA with 110 mV across it at tt, and 0.9 mA with 37 mV at ss_hot. The preamplifier's gain at 100 MHz is then 2.71 at tt and 1.67 at ss_hot, and its pole, from an AC run of the slicer alone, is 21.5 ps at tt and 26.1 ps at ss_hot. Because the preamplifier is not clocked, its tail node does not move with the clock, so vbn carries no clock kickback.

The tracking pair's offset reaches the input divided by the preamplifier's gain, and the latch pair's divided also by the gain of the tracking pair. The tracking switch is 64 um wide so that it drops only about 30 mV at ss_hot and does not degenerate the tracking pair. At l 0.16 um the tracking pair's length mismatch, which the kit draws as 2 nm a device whatever its width, is a fifth smaller than at 0.13 um. A wider or longer tracking pair would load the preamplifier's outputs and slow its pole.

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

Run it with `signoff sim signoff/sawdex.toml slicer --corner tt --samples 0`. The offset rows need `--samples 30`: slicer_offset holds the sigma at tt and slicer_offset_corners at all four corners. The crossings of the specification's ranges run with `signoff sim benches/crossings.toml slicer --samples 0`.

## Results

From `signoff sim benches/crossings.toml slicer bias --samples 0 -j 2` on the working tree after d1ec98a with the present slicer, on the schematic, run at the four corners of the specification and at the five crossings of `benches/crossings.toml`. The slicer decision row (at most 100 ps) is met at all nine.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|---|
| amp_drop_mv | 409 | 473 | 329 | 412 | 537 | 313 | 438 | 366 | 464 |
| decision_ps | 49.5 | 86.5 | 69.5 | 35 | 66 | 69.5 | 36 | 46.5 | 89.5 |
| swing_mv | 1050 | 839 | 949 | 1123 | 796 | 918 | 1178 | 1202 | 821 |
| swing_90ps_mv | 949 | 649 | 765 | 1069 | 729 | 745 | 1080 | 1078 | 607 |
| input_ff | 43.8 | 41.4 | 41.3 | 47.8 | 44.2 | 43.3 | 46.8 | 42.4 | 41.8 |
| input_hold_ff | 43.3 | 40.8 | 40.6 | 47.4 | 43.7 | 42.9 | 46.2 | 41.7 | 41.4 |
| kickback_mv | 1.73 | 1.77 | 1.84 | 3.44 | 2.86 | 2.06 | 2.29 | 2.26 | 2.51 |
| track_delay_ps | 33.9 | 39.5 | 37.5 | 30.2 | 33.5 | 33.2 | 33.7 | 35.0 | 35.0 |
| supply_ma | 4.90 | 3.15 | 3.36 | 6.65 | 4.45 | 3.68 | 5.88 | 5.15 | 3.40 |

At the hot corners the slowest decision is at the bottom of the common-mode range, where the preamplifier tail has the least room. At ss_hot_bcs the decisions take 89.5, 86 and 83 ps from the bottom to the top of the range, and at ss_hot 86.5, 82.5 and 79.5 ps. At tt and ss_cold the three differ by 2.5 ps or less.

The offset sigma over 30 mismatch samples is below the specification's 6 mV at the four corners (`signoff sim signoff/sawdex.toml slicer --corner tt,ss_hot,ss_cold,ff_cold -j 4` on the same tree, rows slicer_offset and slicer_offset_corners). The specification holds its rows over 1.08 to 1.32 V and 0 to 100 C, so the own row slicer_offset_corners holds the offset at every corner, and slicer_offset at tt.

| Corner | Offset sigma | decision_ps over 30 samples |
|---|---|---|
| tt | 4.45 mV | 48.5 to 51 |
| ss_hot | 5.51 mV | 84.5 to 89.5 |
| ss_cold | 4.67 mV | 67.5 to 72.5 |
| ff_cold | 4.37 mV | 34 to 36 |
| ss_hot_bcs, a crossing | 6.17 mV | 87.5 to 92.5 where resolved; 4 samples do not resolve the toggle within the hold at the bottom of the common-mode range |

The ss_hot_bcs row comes from `signoff sim benches/crossings.toml slicer --corner ss_hot_bcs --samples 30 -j 2` on the same tree. Its offset sigma is above 6 mV, and 4 of its samples do not decide (18 for the previous version), which signoff/pending lists. In one failing sample of an earlier version the latch reached about 0.28 V of the 0.41 V needed 89 ps into the hold at vdd - 0.50 V, and its offset moved by only 0.7 mV over the 80 mV of common mode, so the miss is the decision's speed, not a shift of the threshold. A 30/0.2 um preamplifier pair resolved all 30 samples at ss_hot_bcs with that version, but its input capacitance cut the eye at the slicer input by 18 to 23 mV at ss_cold and ss_hot in a replay of the receive path, so it was not kept.

## Effects on the lane

Each slicer draws 4.90 mA at tt, 0.49 mA more than the previous version, so one end draws about 1.2 mW more (lane power 40.96 mW at tt against 39.75 mW). The two slicers together load each receive amplifier output with about 88 fF at tt and 96 fF at ff_cold, and the receive amplifier's bandwidth with them as load is 4.47 to 4.90 GHz over the four corners (`signoff sim signoff/sawdex.toml rxamp port` on the working tree after d1ec98a with the present slicer, schematic).

The small-signal tracking delay (track_delay_ps) is 30 to 40 ps over the corners. A bit after a long run is taken earlier than that, so it is not the sampling instant of every bit. The lane places each clock crossing 15 ps after the eye centre, near the middle of the placements that decide every bit at the slow corners (Lane design notes, Placement of the clock crossing).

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

The lane had placed each crossing one small-signal tracking delay of the slicer at tt after the eye centre, which is 33.4 ps for this design. The replay of the design decided every bit from 4 to 42 ps at ss_cold and from 10 to 46 ps at ss_hot, and made errors at 5 and 48 ps at ss_hot. At tt and ff_cold the same design with 12 fF of neutralization decided every bit from 0 to 40 ps and erred at 50 ps, and nothing between was tried. At 33 ps the late side of ss_cold keeps only about 9 ps, and the lane run at 43 ps made one error there (near end, held at -45.0 mV; lane bench with the crossing 43 ps after the centre, working tree after c316347, txcore extracted). The lane therefore placed each crossing 25 ps after the eye centre, the middle of the span that decides every bit at both slow corners, until the offset fix below moved it to 15 ps.

### The offset missed at the slow hot corner

The version before this one had twenty tail fingers, a 12/0.13 um tracking pair and a 16 um tracking switch. Its offset sigma over 30 samples was 6.49 mV at ss_hot, against the specification's 6 mV (`signoff sim signoff/sawdex.toml slicer --corner ss_hot --samples 30` on d1ec98a with the own row slicer_offset_corners added). The row slicer_offset has no corners, so it ran at tt alone.

To find the cause, the offset search of the slicer bench was run in a copy of the bench that prints the offset alone, with the kit's mismatch switched off (mm_ok=0) on every slicer device but one group, seeds 1 to 30 at ss_hot. The copy and its scripts are not part of the project. With every group on it gives the bench's 6.49 mV at ss_hot, and 4.95 mV at tt.

| Devices with mismatch | Offset sigma at ss_hot |
|---|---|
| preamplifier pair | 3.03 mV |
| tracking pair | 3.51 mV |
| latch pair | 3.82 mV |
| latch loads and extra loads | 0.98 mV |
| preamplifier loads | 0.60 mV |
| tail, clock devices and PMOS switches | 0.17 mV |
| neutralization capacitors | 0.05 mV |

The tracking and latch pairs reach the input divided by the preamplifier's gain, which is 1.55 at ss_hot against 2.41 at tt, so at ss_hot each is larger than the input pair's own share. At l 0.13 um their length mismatch, which the kit draws as 2 nm a device whatever its width, adds about as much as their threshold mismatch. The 16 um tracking switch dropped 100 mV at ss_hot and degenerated the tracking pair, which lowered the gain that divides the latch pair's offset.

Each change below was tried on that version with the same copy of the bench (offset sigma at ss_hot, 30 samples) and with the whole bench without mismatch (decision_ps). The pole is the preamplifier's, from an AC run of the slicer alone at ss_hot.

| Change | Offset sigma at ss_hot | decision_ps at ss_hot and tt | Pole at ss_hot |
|---|---|---|---|
| previous version | 6.49 mV | 90.5, 49.5 | 24.8 ps |
| tracking pair 24/0.13 um | 5.55 mV | 104, 48 | 33.8 ps |
| tracking pair 12/0.26 um | 5.81 mV | not resolved, 51.5 | 31.2 ps |
| preamplifier pair 26/0.15 um | 6.63 mV | not run | 25.8 ps |
| tail of 30 fingers | 6.22 mV | 89.5, 54.5 | 24.6 ps |
| tracking switch 32 um | 6.11 mV | 85, 46.5 | 24.8 ps |
| tail of 30 fingers, tracking switch 48 um | 5.72 mV | 83.5, 50.5 | 24.6 ps |
| and latch pair 28/0.15 um | 5.65 mV | 92, 54.5 | not run |
| tail of 30 fingers, tracking switch 48 um, tracking pair 16/0.18 um | 5.04 mV | 88.5, 47 | 30.9 ps |
| tail of 40 fingers, tracking switch 64 um, tracking pair 12/0.16 um | 5.39 mV | 86, 55 | 26.0 ps |
| tail of 30 fingers, tracking switch 64 um, tracking pair 12/0.16 um | 5.51 mV | 86.5, 49.5 | 26.1 ps |

The last row is the design. The preamplifier pair at l 0.15 um had more gain (1.82 at ss_hot) but more length mismatch of its own. The 16/0.18 um tracking pair gave the smallest offset but slowed the preamplifier's pole by 6 ps, and the 40-finger tail raised the input capacitance at ff_cold from 45 to 53 fF and the kickback there from 2.8 to 5.0 mV. The design keeps the pole within 1.3 ps of the previous version's at ss_hot (26.1 against 24.8 ps) and 0.4 ps at tt (21.5 against 21.1 ps).

The wider tracking switch also moved the instant at which the slicer takes its input. In the same copy of the bench, a 20 mV step after a long run of the other sign was taken when it came 37 ps before the clock crossing at ss_cold and 43.5 ps at ss_hot, against 48 and 55.5 ps for the previous version, and 36 against 44 ps at tt. With the clock crossing 25 ps after the eye centre, the lane then made one error at ss_cold with the crossing 10 ps later (near end, held at -198.6 mV; `signoff sim benches/placement.toml lane_late` at 35 ps on the working tree after d1ec98a, txcore extracted). The lane now places each crossing 15 ps after the eye centre (Lane design notes, Placement of the clock crossing).

## Common mode read from a vector that was not saved

When the bench first took its input common mode from the receive amplifier's operating point, the `save` line did not list the amplifier's outputs, so `v(ampp)` did not exist. ngspice printed an error for every line that used it, and the three decision runs went on at a stale level while the bench still printed `decision_ps`. signoff refused the run at ss_hot, where the decision line was missing, but the other corners printed figures from the wrong common mode. The amplifier's outputs are now saved, and each run prints the common mode it used (`amp_drop_mv`). The logs of the eight-corner run that followed hold no `Error:` line.
