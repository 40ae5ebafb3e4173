# Transmit driver

`tx_driver` in `cells/tx_driver.sp` is a two-stage CML driver. A resistively loaded predriver takes the serializer's CML levels (vdd and vdd - 0.3 V) and drives the output pair, whose tail current is steered into one of the two back-termination resistors at N+ and N-. Both tails are mirrored from `vbn`, so every current in the driver is a whole number of the bias block's 10/0.5 um finger.

## Sizes

| Device | Size | Reason |
|---|---|---|
| predriver loads | rppd 10 x 2.5 um, 72 ohm at tt | about 0.44 V of swing, enough to turn the off output device fully off at 100 C with bcs resistors |
| predriver pair | 100/0.13 um, 20 fingers of 5 um | a narrower pair leaks on its off side and pulls the output gate's high level under vdd, which costs tail headroom |
| predriver tail | 700/0.5 um, 70 fingers | 7 mA |
| output pair | 360/0.13 um, 72 fingers of 5 um | the width sets the tail headroom at ss_hot. Minimum length has the highest threshold, which keeps the on device saturated at ff with N low |
| output tail | 1200/0.5 um, 120 fingers | 12 mA, which centres the launch over the corners and the crossings with the 60 ohm back-termination |
| back-termination | rppd 16 x 3.4 um, 60 ohm at tt | raises the impedance of a silent end at low frequency, see below |

The predriver loads go straight to vdd. A level shift under the loads would lower the output gate's high level and take the headroom that the output tail needs at 1.08 V. The output pair and the predriver pair share one finger (5/0.13 um), and both tails use the bias finger, so the layout has two transistor fingers and two resistor sizes.

## Testbenches

You can read the driver's operating points in `benches/driver.sp`. It instantiates `tx_driver` and `hybrid_rc` with the two transformers, the pin ESD, pad and wiring of the lane end, and a terminated line. It takes one operating point in each data state and, in each, the driver's output resistance at 10 MHz at N+ and N-. The current into the ratio arms is measured with a 0 V source and taken out, so the figure is the driver's own. The bench reads inner nodes and device probes of the driver, so it must always simulate the schematic. Run it with `signoff sim signoff/sawdex.toml driver --corner CORNER --samples 0`.

`benches/tx.sp` keeps what the ports of the end show: the launch at the pins, the launch at each receive pair's input, the receive amplifier's output during the launch and the current of the end. The slicers are clocked as in the lane (rail to rail, 25 ps edges, 200 ps period, each phase through 50 ohm), so the receive figures include their kickback.

## Results

The table below is the schematic design with a 63 ohm back-termination and a 118-finger output tail, before txcore was drawn. The section "On the extraction" gives what changed once the benches simulated the drawn core.

The figures are from `signoff sim benches/crossings.toml driver tx port --samples 0`, on the schematic. The off share, saturation margins, swing and output resistance are the worse of the two data states. The output resistance is the same at N+ and N- by symmetry, so one side is given.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | ss_high_cold | Target |
|---|---|---|---|---|---|---|---|---|---|
| launch, mVppd | 398.4 | 389.0 | 380.7 | 408.7 | 377.6 | 345.0 | 449.5 | 418.4 | 340 to 460 |
| output tail, mA | 12.08 | 11.27 | 11.00 | 13.04 | 12.19 | 11.04 | 12.97 | 12.10 | |
| predriver, mA | 6.97 | 6.48 | 6.27 | 7.55 | 7.05 | 6.29 | 7.52 | 6.98 | about 6 |
| predriver swing, mV | 442 | 436 | 456 | 435 | 386 | 385 | 506 | 493 | about 400 |
| off device share, % | 0.021 | 0.059 | 0.002 | 0.020 | 0.378 | 0.024 | 0.003 | 0.001 | at most 2 |
| on device vds - vdsat, mV | 186 | 184 | 237 | 165 | 105 | 276 | 127 | 238 | at least 0 |
| output tail vds - vdsat, mV | 292 | 122 | 163 | 447 | 210 | 168 | 434 | 365 | at least 100 |
| on device output resistance, ohm | 127 | 136 | 160 | 116 | 102 | 168 | 107 | 148 | about 500 |
| output resistance, on side, ohm | 60.5 | 66.4 | 66.0 | 54.8 | 54.8 | 55.2 | 65.4 | 66.1 | |
| output resistance, off side, ohm | 62.8 | 69.3 | 68.5 | 56.9 | 57.3 | 56.9 | 68.5 | 68.5 | |
| change between data states, % | 3.77 | 4.16 | 3.66 | 3.56 | 4.31 | 2.88 | 4.62 | 3.53 | at most 5 |
| far-end reflection, dB | -14.90 | -14.59 | -14.53 | -14.51 | -14.86 | -14.38 | -15.05 | -14.87 | at most -13.98 |
| return loss, dB | -12.69 | -14.02 | -13.75 | -11.51 | -11.84 | -11.72 | -13.48 | -13.69 | at most -6 |
| echo rejection, dB | 34.72 | 27.65 | 28.28 | 28.69 | 29.00 | 28.56 | 28.40 | 28.28 | at least 18 |
| launch at a receive pair, mV | 2.21 | 4.67 | 4.21 | 4.69 | 4.03 | 4.10 | 4.81 | 4.57 | at most 50 |
| receive output during launch, mV | 6.58 | 8.39 | 9.91 | 19.70 | 6.96 | 9.08 | 35.45 | 30.59 | |
| current of one end, mA | 25.54 | 22.79 | 22.01 | 28.01 | 25.75 | 22.35 | 27.78 | 25.53 | |

The lane (`signoff sim benches/crossings.toml lane --samples 0`) made no error at any of the eight corners. Its eye height was 124.6 to 241.4 mV and its eye width 0.630 to 0.770 UI, and one end drew 31.5 mW at tt.

The 20 to 80% rise of the launch at tt is 35 ps, and that of the predriver output 62 ps. The driver before this change, with an 8.6 mA predriver, 40 ohm loads and a 200 um output pair, gave 27 ps and 26 ps, and its lane eye at tt was 0.787 UI wide against 0.700 UI now.

## Design notes

### Off device and output resistance

The predriver's 0.28 V swing left 6% of the tail in the off device at tt and 9% at ss_hot. A larger swing with a wider output pair brings it under 0.4% at every corner. The on side's output resistance is the on device's, degenerated by the tail node, and that node is loaded by the tail's own output resistance (about 150 ohm), by the off device's transconductance and, at 10 MHz, by the output tail's drain-gate capacitance onto `vbn`. The last adds about 2 points to the change between the data states. With `vbn` held still by a large capacitor the change at ss_hot was 3.2% instead of 5.4% (320 um output pair, 65 ohm back-termination). Above about 1 GHz the tail node's capacitance takes over, and the change grows to 10% at 2.5 GHz.

### Silent end below 50 ohm

The far-end reflection of the first cut (0.22 at ff_cold) was not caused by the driver's output resistance. Below the transformers' magnetizing corner the coils are nearly shorts. A resistive estimate of the bridge (Ra, the coils' 4.9 ohm, Rd, Rbal and the back-termination) gives about 37 ohm a side with a 50 ohm back-termination and 34 ohm with bcs resistors. A 63 ohm back-termination lifts this to about 40 ohm. It cannot go much higher, because the reflection near 5 GHz at ss_hot rises with it (-14.7 dB at 50 ohm, -14.1 dB at 57 ohm and -13.5 dB at 65 ohm with the 200 um output pair). A wider output pair and higher predriver loads lower that high-frequency reflection, because the output gate then follows N through the drain-gate capacitance. The same effect slows the predriver, so the far-end reflection and the launch edge trade against each other. A differential series RC across N+ and N- (about 100 ohm with 0.5 pF, on a 300 um output pair) gave -16.5 dB at ss_hot but slowed the launch edge to 46 ps, and was not kept.

### Launch over the crossings

The launch is the tail current times a resistance that moves with rppd, so the crossings with fast transistors at 1.32 V and wcs resistors, and with slow transistors at 1.08 V and bcs resistors, set its range. The tail current follows its drain voltage (the 0.5 um tail has an output resistance of about 150 ohm at 14 mA), and that voltage is the gate's high level less the on device's gate-source voltage. It is about 0.27 V lower at slow and 1.08 V than at fast and 1.32 V, so the tail current differs by about 17% between them. The resistors add about 11%. The range is 1.30 to 1 against the 1.35 to 1 that the launch row allows, and the tail was set to 118 fingers to centre it (345 to 450 mVppd). A cascoded tail would remove the drain-voltage term but does not fit at 1.08 V.

### Operating point after a transient

The earlier tx bench read the output pair's operating point from an `op` that followed the transient in the same run. That `op` settled on a wrong solution without a warning (N- at 0.59 V against 0.89 V from an `op` alone), which gave the figures of 38 ohm on the on side and an on device 29 mV in triode. The driver bench runs its operating points in a run of their own.

### Launch at ss_hot with the first output pair

With 160 um output devices the first cut gave 342 mVppd at ss_hot, where the tail left saturation. The pair was widened to 200 um, which gave 370 mVppd at ss_hot. The present sizes replace it.

## Output device resistance

The output devices' own output resistance is 102 to 168 ohm against a target of about 500 ohm. Three attempts were made:

| Attempt | Figure | Why it was not kept |
|---|---|---|
| longer output devices, one device at 13 mA and 0.55 V drain-source at tt | 249 ohm at 200/0.3 um, 284 ohm at 400/0.5 um, 397 ohm at 400/1 um | 4 to 34 times the gate capacitance of 200/0.13 um by the model, and a threshold 0.12 to 0.21 V lower, which takes the on device out of saturation at ff |
| cascode of 360/0.13 um over each output device, gate on vdd | the on switch 148 to 158 mV in triode, tail headroom 50 mV at ss_hot, 2.1 to 2.7% change between data states | with N at vdd - 0.33 V there is no room for a tail, a switch and a cascode in saturation at 1.08 V, and the driver has no bias pin below vdd for a cascode gate |
| 360/0.13 um at minimum length (kept) | 102 to 168 ohm | the change of the driver's output resistance between the data states stays at 2.9 to 4.6%, under 5%, because the off device is off |

### On the extraction

Once txcore was drawn, the port bench simulated its extraction, and N+ and N- each carried about 130 fF of wiring and strip capacitance against the 30 fF that the schematic had estimated. About 50 fF of it lies between the drain and source strips of the output pair itself. The far-end reflection at 5 GHz rose to -13.86 dB at ff_cold and -13.94 dB at ss_cold, over the -13.98 dB that the own row holds.

1. Keeping the two drain buses of each pair apart (the source bus between them) and the two gate buses apart (the dummies' vss bus between them) gave -13.89 dB at ff_cold and -13.97 dB at ss_cold.
2. Lowering the back-termination from 63 to 60 ohm gave -14.03 dB at ff_cold, -14.14 dB at ss_cold, -14.30 dB at ss_hot and -14.36 dB at tt. It also lowered the launch at ss with bcs resistors to 340.4 mVppd.
3. Raising the output tail from 118 to 120 fingers brought that launch back to 345.8 mVppd, with 450.5 mVppd at ff with wcs resistors and 121 mV of tail headroom at ss_hot.

The crossing with slow transistors and bcs resistors still reflects -13.78 dB. It is listed in the crossings note. These figures are from `signoff sim signoff/sawdex.toml port tx driver` and `signoff sim benches/crossings.toml tx port` on the extracted core.
