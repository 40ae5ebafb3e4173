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

The figures are from `signoff sim benches/crossings.toml tx driver rxamp coupling bias slicer port lane --corner CORNER --samples 0`, one run a corner. txcore is simulated from its extraction in the tx, port and lane benches. The driver bench simulates its schematic, and every other block is schematic.

| Figure | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | ss_hot_bcs | Row |
|---|---|---|---|---|---|---|
| lane errors | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height, mV | 113.2 | 115.2 | 187.9 | 173.0 | 105.6 | at least 40 |
| eye width, UI | 0.705 | 0.707 | 0.593 | 0.607 | 0.703 | at least 0.4 |
| start offset, mV | 6.11 | 7.15 | 5.90 | 5.42 | 6.37 | at most 5, at tt only |
| power of one end, mW | 35.5 | 29.6 | 46.0 | 41.6 | 31.6 | at most 50, at tt only |
| launch, mVppd | 379.0 | 347.3 | 451.6 | 421.1 | 352.6 | 340 to 460 |
| echo rejection, dB | 29.2 | 28.5 | 27.9 | 27.7 | 29.0 | at least 18 |
| return loss, dB | -11.6 | -11.5 | -13.3 | -13.2 | -11.8 | at most -6 |
| far-end reflection, dB | -13.1 | -12.9 | -13.3 | -13.2 | -13.1 | at most -13.98 |
| off device share, % | 0.39 | 0.03 | 0.003 | 0.001 | 0.31 | at most 2 |
| output resistance step, % | 4.15 | 2.78 | 4.45 | 3.40 | 3.21 | at most 5 |
| output tail headroom, mV | 208 | 167 | 432 | 363 | 131 | at least 100 |
| receive gain | 1.749 | 1.797 | 2.278 | 2.101 | 1.738 | 1.7 to 2.3 |
| receive bandwidth, GHz | 5.70 | 4.90 | 4.35 | 4.33 | 5.39 | |
| receive saturation margin, mV | 65.2 | 60.4 | 100.5 | 90.5 | 45.6 | at least 50 |
| coupling corner, MHz | 33.3 | 34.3 | 23.4 | 23.5 | 33.6 | at most 50 |
| bias loop gain, dB | -4.77 | -4.32 | -5.04 | -4.60 | -4.45 | at most -3 |
| bias start-up supply, V | 0.50 | 0.59 | 0.50 | 0.60 | 0.60 | at most 0.9 |
| slicer decision, ps | 60.5 | 68 | 29 | 38.5 | 83.5 | at most 100 |

The lane makes no error at any crossing, and the launch, the receive gain and the slicer's decision stay within their rows. The rows that the crossings miss are the far-end reflection, which misses at the corners too, and the receive saturation margin at ss_hot_bcs, where the bias core's M2 has 45.6 mV. Both are in the pending list. The start offset is held at tt alone, and it reads 5.4 to 7.2 mV here.

## Design failures

### Launch and gain followed the resistors

In the first cut every tail was mirrored from the fixed 100 uA reference, so the launch reached 516 mVppd with fast transistors and wcs resistors, and the receive gain fell to 1.44 at 100 C with bcs resistors. The receive tails now take 60% of their current from a constant-gm core on an rppd, which holds gm times the load, and the driver's tail and back-termination were retuned so that its launch stays within 347 to 452 mVppd.

### Slicer at 100 C with bcs passives

The first clock-tailed slicer did not decide a 20 mV toggle at ss_hot_bcs at any common mode, because its preamplifier's tail sits in triode at 1.08 V and its gain fell to about 1.4. Higher preamplifier loads and a wider latch pair bring it to 83.5 ps. The slicer's notes give the steps.
