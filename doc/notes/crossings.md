# Crossings of the ranges

The four corners of the specification pair slow transistors with high-resistance passives and fast with low. You can run the crossings that they leave out with `make crossings`, which runs the tx, driver, rxamp, coupling, bias, slicer, port and lane benches at the corners of `benches/crossings.toml`. The configuration lies outside `signoff/`, so CI does not run it.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 100 C | bcs |
| ss_passives_bcs | ss | 1.08 V | 0 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 0 C | wcs |
| ss_high_cold | ss | 1.32 V | 0 C | wcs |
| ss_hot_bcs | ss | 1.08 V | 100 C | bcs |

Slow and cold at low supply is the corner ss_cold of the specification.

## Results

The figures are from one run of the working tree after d1ec98a with the present slicer (thirty tail fingers, a 64 um tracking switch and a 12/0.16 um tracking pair), with the clock crossings 15 ps after the eye centre:

    signoff sim benches/crossings.toml tx driver rxamp coupling bias slicer port lane --corner ff_hot_low,ss_passives_bcs,ff_passives_wcs,ss_high_cold,ss_hot_bcs --samples 0 -j 5

txcore is simulated from its extraction in the tx, port and lane benches. The driver bench simulates its schematic, and every other block is schematic. The rows that need mismatch samples (slicer_offset, slicer_offset_corners, rx_offset, echo_rejection_mismatch and errors_mismatch) and the coil bench were not run at the crossings in that run; the slicer's mismatch run at ss_hot_bcs is given below.

| Figure | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | ss_hot_bcs | Row |
|---|---|---|---|---|---|---|
| lane errors, clocks from the eye search | 0 | 0 | 0 | 0 | 0 | 0 |
| lane errors_placed | 0 | 0 | 0 | 0 | 0 | 0 |
| weakest decision, mV | 616.5 | 553.2 | 981.4 | 960.0 | 313.0 | |
| eye height, mV | 113.7 | 117.0 | 186.4 | 176.6 | 105.8 | at least 40 |
| eye width, UI | 0.707 | 0.710 | 0.590 | 0.610 | 0.703 | at least 0.4 |
| start offset, mV | 6.08 | 7.10 | 5.87 | 5.46 | 6.32 | at most 5, at tt only |
| power of one end, mW | 37.8 | 31.7 | 49.5 | 45.0 | 33.2 | at most 50, at tt only |
| launch, mVppd | 379.2 | 347.6 | 451.9 | 421.3 | 352.6 | 340 to 460 |
| launch at a receive pair, mV | 3.86 | 4.07 | 5.07 | 4.94 | 3.75 | at most 50 |
| echo rejection, dB | 29.2 | 28.5 | 27.9 | 27.7 | 29.0 | at least 18 |
| return loss, dB | -10.9 | -10.8 | -10.2 | -10.3 | -11.0 | at most -6 |
| far-end reflection, dB | -10.9 | -10.8 | -10.2 | -10.3 | -11.0 | at most -13.98 |
| off device share, % | 0.39 | 0.03 | 0.003 | 0.001 | 0.31 | at most 2 |
| on device saturation margin, mV | 108 | 279 | 130 | 241 | 224 | at least 0 |
| output resistance step, % | 4.15 | 2.78 | 4.45 | 3.40 | 3.21 | at most 5 |
| output tail headroom, mV | 208 | 167 | 432 | 363 | 131 | at least 100 |
| receive gain | 1.748 | 1.796 | 2.270 | 2.095 | 1.736 | 1.7 to 2.3 |
| receive bandwidth, GHz | 5.71 | 4.97 | 4.40 | 4.45 | 5.37 | |
| receive saturation margin, mV | 65.2 | 60.4 | 100.5 | 90.5 | 45.6 | at least 50 |
| coupling corner, MHz | 33.3 | 34.3 | 23.4 | 23.5 | 33.6 | at most 50 |
| bias loop gain, dB | -4.77 | -4.32 | -5.04 | -4.60 | -4.45 | at most -3 |
| bias start-up supply, V | 0.50 | 0.59 | 0.50 | 0.60 | 0.60 | at most 0.9 |
| slicer decision, ps | 66 | 69.5 | 36 | 46.5 | 89.5 | at most 100 |

The weakest decision is the smallest held slicer level of the right sign over both ends and every counted pass. It has no row.

The lane makes no error at any crossing, both with the clocks from the eye search and with each crossing placed 15 ps after the eye centre that the counted pass measures. The weakest decision is lowest at ss_hot_bcs, where it is 313.0 mV.

The launch, the receive gain and the slicer's decision stay within their rows. The slicer decides in 89.5 ps at ss_hot_bcs, 10.5 ps inside its row. Its three decisions there take 89.5, 86 and 83 ps from the bottom to the top of the common-mode range. Over 30 mismatch samples at ss_hot_bcs, 4 do not decide the toggle within the hold at the bottom of that range, and the offset sigma is 6.17 mV against the specification's 6 mV (slicer notes, Results), which is listed in signoff/pending.

These rows are missed at the crossings:

| Row | Figure at the crossings | Bar |
|---|---|---|
| far_reflection | -10.2 to -11.0 dB at all five | at most -13.98 dB |
| rx_saturation | 45.6 mV at ss_hot_bcs, on the bias core's M2 | at least 50 mV |

Both are in the pending list. The far-end reflection also misses at the four corners. The port bench now reads it as the pin reflection of an end held in a data state, the same quantity as the return loss, so the two rows show the same figure. The start offset is held at tt alone and reads 5.46 to 7.10 mV here, and the power, also held at tt alone, reads 31.7 to 49.5 mW.

## Design failures

### Launch and gain followed the resistors

In the first cut every tail was mirrored from the fixed 100 uA reference, so the launch reached 516 mVppd with fast transistors and wcs resistors, and the receive gain fell to 1.44 at 100 C with bcs resistors. The receive tails now take 60% of their current from a constant-gm core on an rppd, which holds gm times the load, and the driver's tail and back-termination were retuned so that its launch stays within 347 to 452 mVppd.

### Slicer at 100 C with bcs passives

The first clock-tailed slicer did not decide a 20 mV toggle at ss_hot_bcs at any common mode, because its preamplifier's tail sits in triode at 1.08 V and its gain fell to about 1.4. Higher preamplifier loads and a wider latch pair made it decide. The present slicer decides there in 89.5 ps. The slicer's notes give the steps.
