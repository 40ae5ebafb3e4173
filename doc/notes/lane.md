# Lane bench

## Run time

One lane pass at ss_cold (130 bits at 10 Gb/s, both ends over the line, about 14 ns of transient) took 16 s of ngspice on one thread, and the whole bench with its two passes took 34 s. The run was `signoff sim signoff/sawdex.toml lane --corner ss_cold` on the schematic, while two other single-threaded simulations shared the machine. A pass must stay under 10 minutes.

## Start offset read through the data

The first start-offset measurement averaged, over the first ten far-end bits, each sample's distance from the mean level of its own bit value. That average holds the intersymbol interference of those ten bits and the echo of the receiving end's own data, about 26 mV rms a sample, so it read 4.8 mV at tt with one amplifier and 9.4 mV after the receive amplifier changed, while the baseline itself had not moved. The measurement now averages the slicer input over four bit periods that end one period before the first far-end bit, and compares that with the midpoint of the mean one and mean zero over the whole pattern. It reads 4.0 mV at tt.

## Slicer outputs by their top-level names

The first run failed because the bench saved the slicer outputs as inner nets of the end (`xnear.rxep`), while they are ports wired to top-level nets (`near_rxep`). ngspice reported the missing vector and the bench stopped with an error, as it must.

## Run time on the extracted core

Magic extracts every finger of txcore as its own transistor, so each end holds about 400 transistors in place of 10 in the core. At tt the two passes took 4 min 33 s in all (`signoff sim signoff/sawdex.toml lane --corner tt`, one thread), and at ss_hot 2 min 16 s and 2 min 51 s a pass. Each pass stays under the 10 minutes that the plan allows.

## Sampling one tracking delay late

With the new slicer the lane made 2 errors at ss_hot on the extracted core, although the near end's eye was open by 144 mV and 0.615 UI. The latch holds its input as it was about 33 ps (30 to 36 ps over the corners on the slicer bench) before the clock crossing, and the second pass placed the crossing at the eye centre, so it sampled a third of a bit early. The second pass now places the crossing one tracking delay after the eye centre, where a recovered clock would settle, and reads the slicer outputs that much later. With 33 ps the same run made no error, with 139.6 mV and 0.614 UI. The lane now places the crossing 25 ps after the eye centre, in the middle of the placements that decide every bit at the slow corners (slicer notes, The sampling instant moved with the bits before it).

## Clocks placed from a pass at another phase

The bench took each end's eye centre from a first pass whose clocks sat at an arbitrary phase, and clocked the second pass 43 ps after it without looking again. The slicers' kickback reaches the slicer input, so the centre moves with the clock phase. At ss_cold the near end's centre measured in the counted pass lay 1 ps later than in the first pass, and the pass clocked there made an error that the first had not. The bench also ramped its clocks over 25 ps from 0 to 100%, where the datasheet's 25 ps edges are usually read from 10 to 90%.

The counted pass now measures its own eye centres and is repeated, up to four times, until they lie within 0.5 ps of the centres that its clocks were placed from. If the centres return to an earlier placement, every pass of that cycle counts and the worst is printed. errors keeps the first counted pass, and errors_placed the pass that the placement settled on. The clocks ramp over 31.25 ps, which is 25 ps from 10 to 90%. The eye search clocks the slicers 1.7 bits after the line's delay, where earlier runs found the centre, so that the first counted pass usually settles at once. The slicer notes (The sampling instant moved with the bits before it) give the errors that the new row showed and the slicer that mended them.

## Placement of the clock crossing

The lane places each clock crossing 15 ps after the eye centre, near the middle of the placements that decide every bit at the slow corners with the present slicer. The slicer notes (The offset missed at the slow hot corner) tell why it moved from 25 ps. The runs were `signoff sim signoff/sawdex.toml lane` and `signoff sim benches/placement.toml` at the four corners on the working tree after d1ec98a with the present slicer, txcore extracted; the 25 ps row comes from the lane bench while its rule was still 25 ps, and the 35 ps row from lane_late of the placement configuration of d1ec98a. Each figure is the weakest decision over both ends and every counted pass, in mV, and a negative one is an error.

| Crossing after the eye centre | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 5 ps | 879.2 | 132.9 | 597.5 | 1021.5 |
| 15 ps, the placement rule | 871.5 | 297.1 | 559.5 | 1015.3 |
| 25 ps | 835.2 | 278.0 | 394.5 | 1002.3 |
| 35 ps | 643.0 | 32.4 | -198.6, one error at the near end | 959.9 |

At 15 ps the lane makes no error at any corner, nor 10 ps to either side. Placements below 5 ps were not run with this slicer.

## Start offset after the receive changes

The start offset at tt rose above the own row's 5 mV once the receive amplifier lost its cascodes and the coupling capacitors grew to 1 pF. Three designs were run at tt on the extracted core:

| Design | Near-end start offset |
|---|---|
| first preamplifier (16/0.13 um pair) | 5.17 mV |
| 20/0.2 um preamplifier pair | 5.06 mV |
| the same with 4 kohm coupling resistors in place of 5 kohm | 5.25 mV |
| slicer with 870 ohm preamplifier loads and a wider latch pair (`.ci/run` of ded0843) | 5.19 mV |
| slicer with 435 ohm preamplifier loads on twenty tail fingers, clocks 25 ps after the eye centre (lane bench at tt, working tree after 5ac30d0) | 5.21 mV |
| present slicer, clocks 15 ps after the eye centre (lane bench at tt, working tree after d1ec98a) | 5.19 mV |

The far end stays under 1 mV. The offset is read before the first far-end bit, 6.5 bits after the near end has started to transmit, so it holds the low-frequency echo of the near end's own first symbols, which the bridge balances less well below 1 GHz. It is listed as unmet.

## Errors under mismatch

With the previous slicer (870 ohm preamplifier loads on a 1 mA tail) and the clocks 43 ps after the eye centre, the lane made one error in samples 5 and 6 of the 10 mismatch samples at tt (`signoff run signoff/sawdex.toml`, row errors_mismatch), while every eye stayed open by more than 149 mV and 0.58 UI. Both errors were an isolated one after a run of zeros. At the slicer input that bit peaks at about 62 mV at the eye centre and 35 mV 20 ps to either side, and the latch held a zero. The slow preamplifier passed such a narrow pulse with less than its peak, and the sample's offset took the rest.

The sampling point was moved as a first check, on the same ten samples:

| Crossing after the eye centre | Result |
|---|---|
| 43 ps, the slicer's tracking delay at tt | samples 5 and 6 with one error each |
| 50 ps | five errors in sample 2 |
| 35 ps | tt and samples 1 to 3 without error; the run was stopped before samples 4 to 10 |

With the present slicer and the clocks 15 ps after the eye centre, the lane makes no error in any of the ten samples, and the weakest decision of every sample is at least 811.1 mV, in sample 5 (row errors_mismatch in the CI run of 9a427c5, txcore extracted). The eyes are 152.2 to 165.3 mV high and 0.590 to 0.688 UI wide. With the slicer before its offset fix and the clocks 25 ps after the eye centre, the weakest decision was at least 853 mV (working tree after 5ac30d0).

## CPU time of the lane runs

CI runs the lane 15 times (four corners, ten mismatch samples at tt and the 12.5 Gb/s stretch row), and each run is two transients of about 14.5 ns with both ends on the extracted core. In the reference run of 2438e38 described below, the 30 passes took 5,795 s by the wall times in the bench's log, on an 8-core machine shared with other simulations. More than half of a transient's CPU goes to evaluating the 862 PSP103 transistors of the two ends, 386 of them in each txcore because it is extracted finger by finger. The rest goes to the matrix and to ngspice itself. A pass costs about 18 ms per timepoint, and the deck's 2 ps step limit, together with the short steps after every source corner, sets about 65 timepoints per bit.

Every deck that the bench's `deck` function writes now solves with KLU (`.options klu`) at the header's tolerances, the two lane passes and the model bench's step and transistor runs among them and saves only the four receive-amplifier outputs in the eye search. With KLU, the model_fit run at tt (`signoff sim signoff/sawdex.toml model_fit --corner tt -j 2`, txcore extracted, on the idle machine) gave the same fit to the last printed digit, with its step pair taking 35 and 41 s of CPU against 52 and 54 s in the CI run of 78f4c9a. KLU takes the same timepoints as the default sparse solver, and at tt the two second-pass records differ by at most 41 nV. Every phase and error count stays as it was. The near-end start offsets of samples 2 and 7 move by 0.13% and 0.11%, and every other figure by less than 0.01%.

You can follow the CPU time of each pass in the bench's log, which prints it after the wall time (`error_pass: ngspice took 154 s, 154 s of CPU`).

### Levers that were tried

Each lever was compared with the reference run of 2438e38 (`signoff sim signoff/sawdex.toml lane lane12g5 -j 2`, every context, txcore extracted with capacitance only). Figures were compared at full precision from the records, not from the printed lines. The step and tolerance trials ran the bench's own second pass at the reference's first-pass phases, so that only the solver setting differed. They were run from a script outside the repository that calls the bench's deck, simulate and measurement functions, in folders under build/exp. The eye search at reltol 1e-3 ran in the candidate run at 9a019bb (build/signoff/cand2), which was stopped after four contexts.

| Lever | CPU of a pass | Result |
|---|---|---|
| KLU | 168 s in place of 189 s (ss_hot, second pass, back to back) | same timepoints, every figure within 0.14% at every context (table below); kept |
| Eye search saves 4 vectors in place of 13 | no measurable change | kept, since nothing else reads them |
| reltol 1e-3 with the 2 ps step | 153 s in place of 171 s (tt) | within 0.53% at 13 contexts, but the far start offset at ff_cold moved by 2.2% and the near one of sample 9 by 1.7%, and the eye search moved the phase by 1 ps at ss_cold and ff_cold (near ends) |
| reltol 2e-4 with the 2 ps step | 169 s (ff_cold) | the far start offset at ff_cold still moved by 2.3% |
| reltol 3e-3 or 1e-2 with the 2 ps step | 144 s and 129 s (tt) | far start offset at tt 1.9% and 7% off |
| Step limit of 2.5 to 10 ps, reltol 1e-4 to 1e-3 | 89 to 160 s (tt) | eye heights 0.25% to 4.0% low, far start offset 1.8% to 36% off |
| Trapezoidal integration with a 3 or 4 ps step | 113 s and 84 s (tt) | eye heights within 0.1%, far start offset 14% and 16% off |
| Behavioural sources without breakpoints, reltol 1e-3 | 129 s in place of 153 s at reltol 1e-3 alone (tt) | far start offset 32% off, far eye width 2.3% off |
| Eye search on the first 20 to 100 bits of the reference record | not simulated | phase off by up to 9 ps (tt), 5 ps (ss_hot) and still 2 ps with 100 bits |
| Eye search at reltol 1e-2 and 20 ps steps | 49 s in place of 152 s with KLU (tt) | phase off by 1 to 4 ps, and ss_cold made an error (table below) |

The step and tolerance levers fail on the start offset rather than on the eyes. The second pass measures its own eye, and the start offset uses that eye's sampling phase, which sits on a 1 ps grid. Where two neighbouring phases give eye heights within about 0.1 mV of each other (1213 and 1214 ps at the far end at ff_cold, 170.85 and 170.96 mV), any change of the solution picks the other one. One picosecond moves the far end's settled level, and with it the start offset, by about 0.08 mV, which is 2.4% at ff_cold and about 14% at tt. The eye search has the same ties, so a cheaper search moves the clocks too, and the lane's errors with them. With the loose search, the near end at ss_cold was clocked 2 ps late and made one error where the reference made none.

A sampling phase from a short pulse run was not tried. It would superpose pulse responses and leave out the slicers' kickback and the receive amplifier's compression, and the loose search already showed that a 2 ps shift costs an error at ss_cold.

### Phases of the loose eye search

The candidate with the eye search at reltol 1e-2 and 20 ps steps (commit 2074223, folder build/signoff/cand) was stopped after six contexts. The errors after are those of its second pass, which ran only where a figure is given.

| Context | End | Today's phase | New phase | Difference | Errors before | Errors after |
|---|---|---|---|---|---|---|
| lane tt | near | 1217 ps | 1218 ps | +1 ps | 0 | 0 |
| lane tt | far | 1217 ps | 1218 ps | +1 ps | 0 | 0 |
| lane ss_hot | near | 1219 ps | 1220 ps | +1 ps | 0 | 0 |
| lane ss_hot | far | 1223 ps | 1224 ps | +1 ps | 0 | 0 |
| lane ss_cold | near | 1219 ps | 1221 ps | +2 ps | 0 | 1 |
| lane ss_cold | far | 1223 ps | 1224 ps | +1 ps | 0 | 0 |
| lane ff_cold | near | 1212 ps | 1214 ps | +2 ps | 0 | 0 |
| lane ff_cold | far | 1213 ps | 1217 ps | +4 ps | 0 | 0 |
| lane tt sample 1 | near | 1217 ps | 1218 ps | +1 ps | 0 | not run |
| lane tt sample 1 | far | 1218 ps | 1218 ps | 0 ps | 0 | not run |
| lane12g5 tt | near | 1119 ps | 1123 ps | +4 ps | 8 | not run |
| lane12g5 tt | far | 1120 ps | 1123 ps | +3 ps | 10 | not run |

### The run with KLU

The bench at fdf918b ran every context with `signoff sim signoff/sawdex.toml lane lane12g5 -j 2 --out build/signoff/cand3`, txcore extracted with capacitance only from `make layout`. Each phase is the first sample of the near and far end, and the last column is the largest change of any figure of that context against the reference.

| Context | Today's phases | Phases with KLU | Errors before | Errors after | Largest change |
|---|---|---|---|---|---|
| lane tt | 1217 and 1217 ps | 1217 and 1217 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane ss_hot | 1219 and 1223 ps | 1219 and 1223 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane ss_cold | 1219 and 1223 ps | 1219 and 1223 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane ff_cold | 1212 and 1213 ps | 1212 and 1213 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 1 | 1217 and 1218 ps | 1217 and 1218 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 2 | 1217 and 1218 ps | 1217 and 1218 ps | 0 and 0 | 0 and 0 | 0.133% |
| lane tt sample 3 | 1217 and 1217 ps | 1217 and 1217 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 4 | 1216 and 1217 ps | 1216 and 1217 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 5 | 1217 and 1217 ps | 1217 and 1217 ps | 0 and 1 | 0 and 1 | 0.000% |
| lane tt sample 6 | 1217 and 1217 ps | 1217 and 1217 ps | 1 and 0 | 1 and 0 | 0.000% |
| lane tt sample 7 | 1217 and 1218 ps | 1217 and 1218 ps | 0 and 0 | 0 and 0 | 0.114% |
| lane tt sample 8 | 1217 and 1217 ps | 1217 and 1217 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 9 | 1217 and 1218 ps | 1217 and 1218 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane tt sample 10 | 1217 and 1217 ps | 1217 and 1217 ps | 0 and 0 | 0 and 0 | 0.000% |
| lane12g5 tt | 1119 and 1120 ps | 1119 and 1120 ps | 8 and 10 | 8 and 10 | 0.000% |

The whole-run CPU was measured with `/usr/bin/time -v` on `signoff sim signoff/sawdex.toml lane lane12g5 -j 2`, user and system time of all children.

| Bench | Folder | User and system CPU | Wall time | Other load on the 8 cores |
|---|---|---|---|---|
| 2438e38 (sparse solver) | build/signoff/before | 4,516 s | 39 min 39 s | about 2 |
| fdf918b (KLU) | build/signoff/cand3 | 4,412 s | 38 min 39 s | 2 to 6 |

The two runs were not back to back, and the KLU run shared the machine with more simulations, which raises the CPU time of each pass. The back-to-back pair at ss_hot (189 s and 168 s) and the pair at tt (171 s and 158 s) put the saving at 7% to 11% a pass, so about 400 s over the 15 runs. The lane then takes about 4,100 s on an idle machine, far above the 2,000 s that a 6,000 s CI budget leaves it. The cost follows the number of transistor evaluations. The levers that remain lie outside this bench, in the size of the extracted txcore, or in the eye phase and the start offset, which move by a picosecond and up to 14% when one sample changes by 0.1 mV.
