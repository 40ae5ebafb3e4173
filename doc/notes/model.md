# Lane model

The lane model in model/ is a real-number SystemVerilog model of one lane end and the line. Every part steps on a common 2 ps tick, half a step off the bit grid so that no tick meets a bit boundary. You fit it at a corner with the model_fit bench (`signoff sim signoff/sawdex.toml model_fit --corner C -j 2`), which writes `model_parameters.txt` into the bench's run folder. The model bench (`make model`) runs the same fit at tt and then the transistor lane beside it.

| part | file | what it computes | parameters and the block run that gives them |
|---|---|---|---|
| driver | driver_model.sv | one symbol of +1 or -1 a bit, 0 while idle, and the launched wave as the sum of one-bit pulses | launch: one-bit pulse at the line port, from the step run |
| line | line_model.sv | each bit delivered to the other end one line delay later, both ways at once | line_delay: from the bench line's LTRA segments |
| hybrid | hybrid_model.sv | bridge output (A+ - B+) - (A- - B-), the far end's arrived bits through the through response plus this end's bits through the echo response | through, echo: one-bit pulses at the bridge, from the step run |
| AC coupling | coupling_model.sv | gates = gain x bridge x s tau / (1 + s tau) | coupling_gain at 1 GHz and coupling_corner, from the receive-path AC run |
| receive amplifier | amplifier_model.sv | one pole, out = gain x gates / (1 + s / (2 pi bandwidth)) | amplifier_gain at 100 MHz and amplifier_bandwidth, from the same AC run |
| slicer | slicer_model.sv | the input through one pole of unity gain, read one tracking delay less the aperture before the falling clock, pulled toward the last decision, then regenerated for 40 ps while it still follows the preamplifier, and its sign taken | slicer_pole and slicer_delay from the slicer AC run, slicer_offset and slicer_memory from a slow ramp up and down, slicer_aperture and slicer_regeneration from swept steps and toggle runs at both rates |

The step run is two transients of the lane bench's own circuit, both ends over the bench line with txcore extracted. In the first the near end sends one bit low and then a long run of ones while the far end idles balanced, and in the second the near end stays low. Half their difference is the response to a full swing, and that step less itself one bit later is the pulse of one bit. The far end's reflection and the line's loss are therefore inside the through and echo pulses, and the line part carries only the delay. The launch pulse is cut one line delay after its bit, when the wave reaches the far end, so it holds no reflection from the far end.

The model starts from rest, as the transistor lane does: before the first bit every symbol is 0, the filters are at zero, and the driver idles balanced.

## Slicer

The slicer model passes its input through one pole of unity gain, the preamplifier referred to its input, and keeps a short history of that output. On each falling clock the latch reads the history slicer_delay less slicer_aperture before the crossing, adds slicer_memory toward its last decision, and subtracts the threshold. The held level then regenerates for 40 ps with the time constant slicer_regeneration, while the preamplifier's later changes still add to it, and its sign at the end is the decision:

    level(0) = preamp(read) +/- memory - threshold
    level(t + step) = level(t) x (1 + step / regeneration) + preamp(read + t + step) - preamp(read + t)

The decision is made 40 ps after the read. The preamplifier's changes after the read are weighed down by the growth, so they can overturn only a small held level. The threshold is slicer_offset plus two plusargs in mV, `+threshold_mv` for every slicer and `+threshold_END_PHASE_mv` for one (such as `+threshold_far_even_mv`). The 40 ps window is fixed in the model and in the fit (FOLLOW in the latch code), and a regeneration of 0 turns the following off.

The model reads the history one 2 ps tick later than the fit's latch code (python/sawdex/latch.py), and this is not mended yet. With the slicer before c316347, a hand check outside CI found the two deciding 2 of 65 bits differently on one 130-bit run at tt, both within 0.6 mV of the threshold. On the model bench's run at tt in the working tree after 5ac30d0 (build/signoff/helper_model_5ac30d0) they decide all 260 bits alike, and every held level lies at least 39 mV from the threshold. That was also read by hand through the latch code, outside CI.

Each parameter comes from a run of the receive amplifier with its gates at vcm driving both slicers, as in the lane end:

| Parameter | Run | Fit |
|---|---|---|
| slicer_pole | AC, the even slicer tracking | the -3 dB point of the preamplifier's outputs against its inputs |
| slicer_delay | the same AC run | the group delay of the latch outputs behind the preamplifier's at 2.5 GHz |
| slicer_offset, slicer_memory | a ramp of 8 mV up and down over 80 clock cycles each way | the mean and half the difference of the turning points on the two ramps |
| slicer_aperture, slicer_regeneration | the step run, steps of 40 mV either way swept from 120 ps before to 8 ps after the even slicer's crossing, and the toggle runs at 10 and 12.5 Gb/s | fitted together on every decision of both slicers in the three runs; for each regeneration from 5 to 50 ps in 1 ps steps, the aperture is the middle of the widest run of candidates (-30 to +30 ps in 0.5 ps steps) with the fewest unmatched decisions, and the regeneration kept is the one with the fewest, then the widest run |

The toggle runs look like data. Bits of 120 mV at the slicer input, with 30 ps edges, are centred 15 ps (lane.APERTURE) before each slicer's clock crossing as in the lane, with the clocks at 5 GHz and at 6.25 GHz. In blocks of four bits the even slicer makes a full decision and then meets a toggle of the other sign, and the bit after the toggle either returns to the full level or holds the toggle. The toggle grows from 0 to 90 mV in 3 mV steps, and each level is given in both signs and both ways. With four settling bits that makes 500 bits a rate, and 496 decisions of the two slicers are fitted.

The model_fit bench's runs at each corner by `make model-long` in the working tree after d1ec98a with the present slicer (`signoff sim signoff/sawdex.toml model_fit --corner tt,ss_hot,ss_cold,ff_cold -j 2`, run folder build/signoff/sawdex.sim.model_fit), with txcore extracted and the other blocks from the schematic, gave these fits:

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| preamplifier gain at 100 MHz | 2.71 | 1.67 | 2.63 | 2.81 |
| slicer_pole (ps) | 21.5 | 26.1 | 24.6 | 18.7 |
| slicer_delay (ps) | 14.0 | 17.2 | 15.7 | 12.2 |
| slicer_aperture (ps) | 5.00 | 4.50 | 0.50 | -8.50 |
| slicer_regeneration (ps) | 10 | 8 | 19 | 34 |
| slicer_offset (mV) | -0.001 | -0.000 | -0.001 | -0.000 |
| slicer_memory (mV) | 0.80 | 0.79 | 1.30 | 0.16 |
| amplifier_gain at 100 MHz | 2.028 | 1.860 | 1.968 | 2.150 |
| amplifier_bandwidth (GHz) | 4.81 | 4.69 | 4.47 | 4.90 |
| step run decisions unmatched, of 258 | 3 | 4 | 4 | 2 |
| 10 Gb/s toggle decisions unmatched, of 496 | 2 | 5 | 4 | 2 |
| 12.5 Gb/s toggle decisions unmatched, of 496 | 5 | 11 | 7 | 0 |
| model eye height on the 130-bit pattern (mV) | 146.0 | 118.7 | 137.1 | 135.2 |

The latch is therefore read 9 to 21 ps before the clock crossing and follows the preamplifier for 40 ps from there. At ss_hot the fit leaves 20 of 1250 decisions unmatched, the most of the four corners, so the model is least faithful there. The aperture and the regeneration also move with the placement of the toggle bits and with the slicer. With the slicer before its offset fix and the bits centred 25 ps before the crossing, in the working tree after 5ac30d0, the same bench read the latch 20 to 32 ps before the crossing, and with the bits centred 33 ps before it, after c316347, it gave an aperture of -7.00 ps and a regeneration of 29 ps at tt, with 9 decisions unmatched.

On a machine shared with other simulations, the model_fit run at tt of `make model-parameters` in the working tree after 5ac30d0 took 6 min 50 s of user CPU by `time`, the layout step included. Of that, ngspice took 326 s, the step pair 157 s and the two toggle runs 106 s.

The toggle runs at tt show what the regeneration is for. The table gives the smallest toggle that the even slicer decides rightly at every larger level. The figures were read by hand from the toggle runs of the tt fit in the working tree after 5ac30d0, with the slicer before its offset fix, the fit's through the latch code with its parameters. They were not read again for the present slicer.

| Toggle run at tt | Bit after the toggle | Circuit (mV) | Fit (mV) |
|---|---|---|---|
| 10 Gb/s | returns to the full level | 24 | 24 |
| 10 Gb/s | holds the toggle | 21 | 24 |
| 12.5 Gb/s | returns to the full level | 45 | 39 |
| 12.5 Gb/s | holds the toggle | 36 | 36 |

Where the next bit returns to the full level the circuit needs a larger toggle, because its latch still follows the preamplifier's output back toward the full level after the crossing. The regeneration accounts for this at 10 Gb/s, and the model is 6 mV kind on it at 12.5 Gb/s.

With the slicer before c316347, whose preamplifier pole was 37 ps at tt, the circuit needed 36, 24, 66 and 39 mV in the same four cases. The first fit, which read the latch at one instant 1.4 ps before the crossing with the slow ramp's memory, needed 27, 24, 48 and 30 to 33 mV, and the fit with regeneration on commit a8c45c3 needed 36, 24, 63 and 33 mV. What a review run had read as a memory of about 10 mV was this following, which is why the regeneration was added.

## Pulse cursors

The model_fit bench prints the cursors of the through pulse from the same step run, at the far end's bridge difference before the coupling capacitors and at the even slicer's latch input (its preamplifier's outputs). Each rate takes its one-bit pulse from the same step, the step less itself one bit of that rate later, with the slicer clocks of the step run at 5 GHz. The cursor is the pulse at its peak. The pre- and post-cursor are the pulse 1 UI before and after the peak, and the tail is the sum of the pulse from 2 to 30 UI after it, each as a percentage of the cursor. These figures have no rows. The runs are those of the fit table above.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bridge cursor at 10 Gb/s (mV) | 113.3 | 110.7 | 115.0 | 112.3 |
| bridge pre-cursor at 10 Gb/s (%) | 1.8 | 2.7 | 1.6 | 1.4 |
| bridge post-cursor at 10 Gb/s (%) | 3.8 | 6.1 | 3.0 | 3.2 |
| bridge 2 to 30 UI tail at 10 Gb/s (%) | -46.4 | -46.8 | -48.0 | -45.4 |
| latch cursor at 10 Gb/s (mV) | 364.0 | 205.7 | 342.6 | 383.6 |
| latch pre-cursor at 10 Gb/s (%) | 10.2 | 13.7 | 12.0 | 8.5 |
| latch post-cursor at 10 Gb/s (%) | 12.4 | 26.8 | 21.2 | 4.9 |
| bridge cursor at 12.5 Gb/s (mV) | 103.3 | 99.5 | 104.8 | 103.4 |
| bridge pre-cursor at 12.5 Gb/s (%) | 4.9 | 5.8 | 5.3 | 4.1 |
| bridge post-cursor at 12.5 Gb/s (%) | 12.1 | 16.8 | 11.3 | 10.4 |
| bridge 2 to 30 UI tail at 12.5 Gb/s (%) | -51.7 | -53.4 | -53.9 | -49.5 |
| latch cursor at 12.5 Gb/s (mV) | 307.4 | 171.0 | 287.5 | 326.7 |
| latch pre-cursor at 12.5 Gb/s (%) | 20.4 | 27.8 | 23.0 | 17.8 |
| latch post-cursor at 12.5 Gb/s (%) | 26.8 | 37.3 | 33.5 | 21.1 |

The bridge's tail of about -47% at 10 Gb/s is the -5 mV a bit over ten bits that the long records show. At the latch the preamplifier's pole adds to the receive amplifier's, so the post-cursor at 10 Gb/s is 12% at tt and 27% at ss_hot, and at 12.5 Gb/s it is 21% to 37%. With the slicer before its offset fix (working tree after 5ac30d0) it was 14% and 26%, and 24% to 38%, and with the slicer before c316347 (runs on commit a8c45c3) 20% and 35%, and 41% to 51%.

## Agreement with the transistors

The model bench runs the transistor lane on the same 130-bit pattern at the corners given to `--compare-at` (tt in signoff/sawdex.toml), with the slicers clocked at the model's eye centres. Run `make model` for the figures at tt. The run `signoff sim signoff/sawdex.toml model --corner tt -j 1` in the working tree after d1ec98a with the present slicer, txcore extracted, read 146.0 mV of model eye against 158.6 mV on transistors (7.91%), and the model made no error on the pattern. With the slicer before its offset fix, in the working tree after 5ac30d0, it read 146.5 mV against 159.3 mV (8.03%). With the slicer before c316347, the model bench's run on commit 5b434d4 read 144.3 mV against 155.4 mV (7.18%). The first fit, before the pulses were taken from a full-swing step, read 25 mV.

## Known answer against mismatch samples 5 and 6

You run the comparison with `make model-known-answer`, outside CI. It runs the lane's eye search and one counted pass in the lane's own runs of the nominal circuit and of samples 5 and 6, with the slicers' preamplifier outputs saved as well (benches/known_answer.toml and benches/model_known_answer.py, which builds its decks with the lane bench's own code). The lane bench repeats its counted pass until the eye centres stay put, so the analysis prints how far each end's centre lies from where its clocks expect it, and the probe's pass is the lane's own only where that is within lane.PLACEMENT_TOLERANCE. The mismatch draws follow the netlist's order, so a block bench at the same seed would draw other offsets. The offsets of each run are then measured against the nominal run over each end's 130 received bits, after the first 8:

- The receive amplifier's part is the shift of the slicer input's mean.
- Each slicer's own part is fitted from its inner nodes. Its preamplifier outputs are fitted to its input as a gain through one pole (5 to 60 ps) and a delay plus a constant, which gives the preamplifier's offset. The latch outputs late in each tracking phase, where the preamplifier's output is within 60 mV of zero, are fitted to the preamplifier's outputs in the same way, with the last decision and its decay as further terms. That gives the tracking pair's offset, which is divided by the preamplifier's gain. The latch pair carries no current while the latch tracks, so its own offset is not in the figure. A pole or delay fitted at either end of its candidates is refused.

The model, fitted at tt, then runs the lane pattern with each slicer's threshold shifted by its slicer offset less its end's amplifier offset, given by `+threshold_END_PHASE_mv`. Its clocks are placed from its own eye pass, as in the model bench, and again at the lane's clock crossings of the same run. The comparison also reads the lane's own slicer input through the slicer model, with only each slicer's own offset added to its threshold, because the amplifier's offset is inside that input.

With the widened slicer the lane makes no error in samples 5 and 6, so the comparison has no wrong bit to match. In the working tree after 5ac30d0, `make model-known-answer` ran the model_fit bench at tt and the nominal probe (build/signoff/known_answer_nominal), and its samples' run (build/signoff/known_answer) ran samples 5 and 6. The signoff tool then failed samples 1 to 4, which the probe skips without reading $SIGNOFF_NETLIST, so the target stopped before its comparison. The probes had also fitted every preamplifier pole at 20 ps, the bottom of the candidates at the time, which are now 5 to 60 ps. The last steps were therefore run by hand: `python3 benches/model_known_answer.py analyse --folder FOLDER` on the nominal run and on samples 5 and 6, and then `python3 benches/model_known_answer.py compare --samples 5,6` with the target's model_fit run at tt (slicer_aperture -14.00 ps, slicer_regeneration 25 ps). The comparison exits non-zero because there is no wrong bit to match. In all three runs each end's eye centre lies 0.0 ps from where its clocks expect it, so the probe's pass is the lane's own. The preamplifier fits give a pole of 17 to 18 ps and leave 9 to 11 mV rms, and the tracking fits leave 7 to 9 mV rms.

| Run | Slicer | Amplifier output offset (mV) | Slicer offset (mV) | Model threshold (mV) |
|---|---|---|---|---|
| sample 5 | near even | -2.32 | -6.22 | -3.90 |
| sample 5 | near odd | -2.32 | +4.23 | +6.54 |
| sample 5 | far even | -11.17 | +4.95 | +16.12 |
| sample 5 | far odd | -11.17 | +6.69 | +17.87 |
| sample 6 | near even | -10.96 | +1.42 | +12.38 |
| sample 6 | near odd | -10.96 | +6.92 | +17.89 |
| sample 6 | far even | +5.04 | +3.69 | -1.34 |
| sample 6 | far odd | +5.04 | -3.80 | -8.83 |

In the nominal run and in both samples, the lane, the model given the offsets (with its own clocks and with the lane's) and the model given none all decide every bit rightly. The slicer model on the lane's own slicer input decides every bit rightly too. Its weakest margins, the held level at the decision less the threshold toward the right bit, are:

| Run | Slicer | Weakest bits (mV) |
|---|---|---|
| nominal | near even | bit 78 +42.9, bit 122 +43.9 |
| nominal | near odd | bit 55 +40.0, bit 65 +48.5 |
| nominal | far even | bit 120 +41.8, bit 32 +57.9 |
| nominal | far odd | bit 13 +40.6, bit 57 +44.9 |
| sample 5 | near even | bit 78 +45.0, bit 122 +45.8 |
| sample 5 | near odd | bit 55 +31.8, bit 65 +41.1 |
| sample 5 | far even | bit 120 +25.0, bit 32 +41.1 |
| sample 5 | far odd | bit 13 +21.6, bit 57 +25.8 |
| sample 6 | near even | bit 78 +31.6, bit 122 +33.1 |
| sample 6 | near odd | bit 55 +23.2, bit 65 +30.4 |
| sample 6 | far even | bit 120 +39.9, bit 124 +54.6 |
| sample 6 | far odd | bit 13 +48.0, bit 73 +51.5 |

The weakest bit of either sample keeps 21.6 mV. In the nominal run at the lane's clocks, the model's own slicer input read through the slicer model holds the weakest bits within 14 mV of the lane's, either way. Bit 55 of the near end reads +46.7 mV against the lane's +40.0 mV, and bit 120 of the far end +47.8 mV against +41.8 mV, so on the lone one after 11100 the model is still about 6 to 7 mV kind. Bit 32 of the far end reads +44.4 mV against +57.9 mV. A known answer with this slicer needs a mismatch sample in which the lane makes an error, and none of the samples run here gives one.

### Attempts with the slicer before c316347

With the earlier slicer, whose preamplifier pole was 37 ps at tt, and the clocks 43 ps after the eye centre, the lane made one error in each of samples 5 and 6 at tt. The probe then ran the lane's two passes, with no repeated counted pass. The offsets came from `signoff sim benches/known_answer.toml lane_probe --corner tt --samples 6 -j 2 --out build/signoff/known_answer` and its nominal twin with `--samples 0` (out folder build/signoff/known_answer_nominal), txcore extracted, and from `python3 benches/model_known_answer.py compare` on commit 40784a6 with the model_fit run at tt on commit 1e0e46f (slicer_aperture +12.4 ps, slicer_memory 0.39 mV, no regeneration).

| Run | Slicer | Amplifier output offset (mV) | Slicer offset (mV) | Model threshold (mV) |
|---|---|---|---|---|
| sample 5 | near even | -2.31 | -6.30 | -3.99 |
| sample 5 | near odd | -2.31 | +3.48 | +5.80 |
| sample 5 | far even | -11.17 | +3.43 | +14.60 |
| sample 5 | far odd | -11.17 | +6.40 | +17.57 |
| sample 6 | near even | -10.96 | +1.45 | +12.41 |
| sample 6 | near odd | -10.96 | +5.65 | +16.61 |
| sample 6 | far even | +5.03 | +2.46 | -2.57 |
| sample 6 | far odd | +5.03 | -3.72 | -8.76 |

| Run | Lane's wrong bits | Model, given the offsets | Model, given none |
|---|---|---|---|
| nominal | none | none | none |
| sample 5 | far end, bit 120 | none | none |
| sample 6 | near end, bit 55 | none | none |

#### First attempt, with one reading instant

Given no offsets the model made no error, as it must. Given the offsets it missed both samples' errors, with its own clocks and with the lane's. Bit 120 of the far end and bit 55 of the near end are the same lone one of the pattern, after 11100 and before 00. The model decided it wrongly only when the far even slicer's threshold is raised a further 14.1 mV in sample 5, and the near odd slicer's a further 9.0 mV in sample 6, found by bisection to 0.4 mV. The nominal run's fit put every slicer's own offset within 1.3 mV of zero, and the fits left 13 to 15 mV rms at the preamplifier and 7 to 9 mV rms at the latch, so the offsets were read to about a millivolt.

The model missed for two reasons. The slicer's memory was fitted as 0.39 mV from a slow ramp, while the last decision in data was worth about 10 mV, and for this bit both earlier decisions of the slicer's own latch and of the other are zeros. The latch also followed the preamplifier for longer when it held a small level. In sample 5 a review run on commit 89c1bd0, with nodes probed inside the slicers, found 16.3 mV held at the crossing against 54.6 mV in the nominal run, the latch following the falling preamplifier output through the clock edge. The model's aperture was fitted once with steps of 40 mV, so it read every bit at the same instant. As a trial, the same comparison was run with slicer_memory set by hand to 10 mV in a copy of the tt fit (`python3 benches/model_known_answer.py compare --fitted FOLDER`, FOLDER holding the copy). The model then made sample 6's error exactly, with its own clocks, and still none without offsets. In sample 5 it made far-end bits 13 and 57 wrong in place of bit 120, which needed a further 4.3 mV. A constant memory therefore accounts for most of the miss but does not place the errors, which points to the aperture's dependence on the held level as the rest. A memory and an aperture fitted on small levels after decisions of either sign were not tried, and the second attempt below fitted the latch's regeneration instead. `make model-known-answer` failed while the model missed.

#### Second attempt, with the latch's regeneration

The second attempt kept the lane runs and the offsets above, and changed the slicer model to the one described under Slicer, its aperture and regeneration fitted together on the step run and the two toggle runs. The memory stayed as the ramp gave it, because at 10 Gb/s the toggle runs showed no more memory than that. The figures come from `python3 benches/model_known_answer.py compare --samples 5,6 --fitted FOLDER` on commit 5b434d4, FOLDER holding model/parameters_tt.txt of commit a8c45c3 as `make model-parameters` copied it from the model_fit run at tt (slicer_aperture -10.25 ps, slicer_regeneration 37 ps, slicer_memory 0.39 mV).

| Run | Lane's wrong bits | Model given the offsets, own clocks | Model given the offsets, lane's clocks | Model given none | Further shift that makes the lane's bit |
|---|---|---|---|---|---|
| nominal | none | none | none | none | no error to make |
| sample 5 | far end, bit 120 | none | none | none | +7.0 mV on the far even slicer |
| sample 6 | near end, bit 55 | near end, bit 65 | none | none | +3.5 mV on the near odd slicer |

The model still missed, by half as much as the first attempt: 7.0 mV against 14.1 mV on bit 120 of sample 5, and 3.5 mV against 9.0 mV on bit 55 of sample 6. In sample 6 it decided bit 65 of the near end wrongly in place of bit 55, the same slicer's next weakest bit. Given no offsets it made no error, and `make model-known-answer` still failed.

The comparison was then extended to read the lane's own slicer input through the slicer model, as it still does. The margins were:

| Run | Slicer | Lane's wrong bits | Slicer model on the lane's input, wrong bits | Weakest bits (mV) |
|---|---|---|---|---|
| sample 5 | far even | 120 | 120 | bit 120 -2.4, bit 32 +11.6 |
| sample 5 | far odd | none | 13, 57 | bit 13 -3.9, bit 57 -1.3 |
| sample 5 | near odd | none | none | bit 55 +3.6, bit 65 +8.3 |
| sample 6 | near odd | 55 | 55, 65 | bit 55 -4.3, bit 65 -1.4 |
| sample 6 | near even | none | none | bit 78 +4.9, bit 122 +6.2 |

Given the transistors' slicer input, the regenerating slicer model therefore placed both errors, and added three bits within 4 mV of the threshold that the lane decided rightly. The first attempt's slicer on the same input, run through the same function by hand, left bit 120 of sample 5 right by 5.0 mV and bit 55 of sample 6 by 3.2 mV. The rest of the miss lay in the model's slicer input, not in its slicer. In the nominal run at the lane's clocks, the model's own input read through the slicer model held bit 120 of the far end at +23.6 mV against the lane's +12.1 mV, and bit 55 of the near end at +22.5 mV against +10.6 mV. Both are the lone one after 11100, and the other weakest bits agreed within 1 to 6 mV. The superposed through and echo pulses and the receive amplifier's one pole were therefore about 11 mV kind on that bit, more than the 7.0 and 3.5 mV that the model still missed by. With the present slicer the same comparison finds the model 6 to 7 mV kind on that bit (above).

## A one-bit pulse out of the balanced start was too wide

The first fit took each pulse from one bit sent out of the balanced start (data at the mean level, then one 1, then the mean again), less a quiet run. Its superposition over the lane pattern swung the slicer input to about +-300 mV where the transistor lane swings +-200 mV, and the eye read 25 mV with no width. The driver switches fully, so going from balance to a 1 takes about half the edge, while returning to balance takes the rest of the predriver's slew. The launched pulse was 223 mV high and decayed over 150 ps, and the sum of its shifted copies settled at 300 mV instead of 200 mV. The pulses are now taken from a full-swing step (one bit low, then ones, less a run that stays low), halved, less the same step one bit later. The superposition then settles at 185 mV of launch, and the model's slicer input follows the transistor lane's within about 10 mV over the pattern.

## Verilator dropped the line's delayed assignments

The first line model carried each bit with an intra-assignment delay (`to_far_symbol <= #(delay) near_symbol`). Icarus ran it as a transport delay, while the Verilator build delivered other values from 1.1 ns on, where the far end's first bits arrive. The line now keeps the arrival times in a ring of 64 slots and delivers each bit from a process of its own, and the Icarus and Verilator runs of the lane pattern agree to the last printed digit.

## Long records lost their time axis

The model testbench first wrote each sample's time with five significant digits. Over one period of PRBS15 (4.1 us) that is a step of 100 ps, so the eye code read a waveform whose samples sat in bunches, and the first long-record table showed eyes of 1 to 8 mV, or closed, with no errors. The time is now written with eleven digits. On the 130-bit pattern (under 15 ns) the step had been 1 ps, so the model bench's figures did not change.

## What the long records show

`make model-long` fits the model at every corner, runs the slicer and rxamp benches with 30 mismatch samples at tt, and then runs 40950 bits of 8b/10b-coded PRBS15 in each direction through the model at each corner, with the threshold of all four slicers swept up and down. It writes the Long model records, whose table is the record of the target's run in the working tree after d1ec98a with the present slicer. At tt the model's eye at the slicer input is 101.7 mV, against 146.0 mV on the 130-bit pattern. With no shift the model makes no error at any corner. Its voltage margin is 30.1 mV at tt, 5.5 mV at ss_hot, 14.1 mV at ss_cold and 23.0 mV at ff_cold, against 19.6 mV of three sigma of the receive amplifier's and the slicer's offsets combined (4.79 and 4.45 mV over 30 samples at tt). The margin therefore covers three sigma at tt and ff_cold but not at ss_hot or ss_cold. At ss_hot it is 9.0 mV up and 5.5 mV down.

The placement of the clocks and the slicer move these margins. With the slicer before its offset fix and the clocks 25 ps after the eye centre, in the working tree after 5ac30d0, the margins were 27.0, 5.1, 12.5 and 24.6 mV. The same target in the working tree after c316347, with the clocks 33 ps after the eye centre, gave the same eyes and no error, with margins of 15.2, 6.2, 11.3 and 12.9 mV at tt, ss_hot, ss_cold and ff_cold.

With the slicer before c316347 the model made errors on the same record. On commit a8c45c3 it made 2 at tt and at ff_cold, 64 at ss_hot and 90 at ss_cold with no shift, so its margin was 0 at every corner against 19.6 mV. The first slicer model, read at one instant, made no error at tt and ff_cold on commit 1e0e46f, with margins of 5.9 and 5.1 mV, and 26 and 12 errors at ss_hot and ss_cold. The earliest slicer model, which decided on its input itself, made no error at any corner.

The through pulse has a tail of about -5 mV a bit at the bridge for ten bits, which points to the coils' magnetizing inductance, and the echo carries the far end's reflection 13 bits after each bit. The 130-bit pattern does not reach the worst runs of disparity and reflection that a long record holds. No transistor run of a long record was made. On the lane pattern the model's slicer input is about 6 to 7 mV kind on the lone one after 11100 (known answer above), so the long-record margins may be optimistic by about that much.
