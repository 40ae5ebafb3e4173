# Crossings of the ranges

The four corners of the specification pair slow transistors with high-resistance passives and fast with low. You can run the crossings that they leave out with `make crossings`, which runs the tx, rxamp, coupling, slicer, port and lane benches at three more corners of `benches/crossings.toml`. The configuration lies outside `signoff/`, so CI does not run it.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 100 C | bcs |
| ss_passives_bcs | ss | 1.08 V | 0 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 0 C | wcs |

Slow and cold is the corner ss_cold of the specification.

## Results

The figures are from `signoff sim benches/crossings.toml tx rxamp coupling slicer port lane --samples 0` on the schematic.

| Figure | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Limit |
|---|---|---|---|---|
| lane errors | 0 | 0 | 0 | 0 |
| eye height, mV | 115.7 | 161.9 | 230.5 | at least 40 |
| eye width, UI | 0.780 | 0.791 | 0.720 | at least 0.4 |
| start offset, mV | 3.76 | 5.53 | 2.65 | at most 5 at tt |
| echo rejection, dB | 29.0 | 28.6 | 28.5 | at least 18 |
| return loss, dB | -11.1 | -10.9 | -12.6 | at most -6 |
| far-end reflection, dB | -13.8 | -13.4 | -14.4 | |
| launch, mVppd | 341.6 | 365.6 | 515.6 | 340 to 460 |
| receive gain | 1.436 | 1.821 | 2.395 | 1.7 to 2.3 |
| receive bandwidth, GHz | 6.29 | 6.46 | 4.12 | |
| coupling corner, MHz | 36.8 | 37.5 | 26.0 | at most 50 |
| slicer decision, ps | none within the hold | 93.5 | 73.5 | |

The lane works at all three crossings, but the launch and the receive gain leave their rows, and the slicer again fails to resolve a 20 mV toggle at 100 C.

## Design failures

### Launch and gain follow the resistors

Every tail is mirrored from the fixed 100 uA reference, so each block's swing is the tail current times an rppd resistance. The launch is the tail current times Rt in parallel with the line, and the receive gain is set by gm times the rppd load. With fast transistors and wcs resistors, the launch reaches 516 mVppd and the gain 2.40. At 100 C with bcs resistors the gain falls to 1.44. The corners of the specification never show it, because they move transistors and resistors in the same direction.

This is not mended in the first cut, and the three cases stand in the pending list. The fix is a reference current that follows the rppd sheet resistance, such as a voltage across an rppd replica, so that current times resistance holds still. It also takes the gain's temperature slope out of the receive amplifier.
