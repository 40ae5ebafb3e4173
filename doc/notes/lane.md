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

With the new slicer the lane made 2 errors at ss_hot on the extracted core, although the near end's eye was open by 144 mV and 0.615 UI. The latch holds its input as it was about 33 ps (30 to 36 ps over the corners on the slicer bench) before the clock crossing, and the second pass placed the crossing at the eye centre, so it sampled a third of a bit early. The second pass now places the crossing one tracking delay after the eye centre, where a recovered clock would settle, and reads the slicer outputs that much later. With 33 ps the same run made no error, with 139.6 mV and 0.614 UI. The slicer that followed tracks with 40 to 47 ps of delay, and the lane now uses 43 ps, its figure at tt.

## Start offset after the receive changes

The start offset at tt rose above the own row's 5 mV once the receive amplifier lost its cascodes and the coupling capacitors grew to 1 pF. Three designs were run at tt on the extracted core:

| Design | Near-end start offset |
|---|---|
| first preamplifier (16/0.13 um pair) | 5.17 mV |
| 20/0.2 um preamplifier pair | 5.06 mV |
| the same with 4 kohm coupling resistors in place of 5 kohm | 5.25 mV |
| present slicer, with higher preamplifier loads and a wider latch pair (`.ci/run`) | 5.19 mV |

The far end stays under 1 mV. The offset is read before the first far-end bit, 6.5 bits after the near end has started to transmit, so it holds the low-frequency echo of the near end's own first symbols, which the bridge balances less well below 1 GHz. It is listed as unmet.

## Errors under mismatch

With the present slicer and the clocks 43 ps after the eye centre, the lane made one error in samples 5 and 6 of the 10 mismatch samples at tt (`signoff run signoff/sawdex.toml`, row errors_mismatch), while every eye stayed open by more than 149 mV and 0.58 UI. Both errors are an isolated one after a run of zeros. At the slicer input that bit peaks at about 62 mV at the eye centre and 35 mV 20 ps to either side, and the latch held a zero. Its preamplifier and tracking pair pass such a narrow pulse with less than its peak, and the sample's offset takes the rest.

The sampling point was moved as a first check, on the same ten samples:

| Crossing after the eye centre | Result |
|---|---|
| 43 ps, the slicer's tracking delay at tt | samples 5 and 6 with one error each |
| 50 ps | five errors in sample 2 |
| 35 ps | tt and samples 1 to 3 without error; the run was stopped before samples 4 to 10 |

The bench keeps 43 ps, which the slicer bench measures, rather than a value chosen to pass. The row is listed as unmet. A slicer with more tracking bandwidth, or a sampling point found by a clock-recovery loop on the slicer's own outputs, would address it.
