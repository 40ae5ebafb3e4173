# Slicer design notes

The slicer is one CML latch, `slicer` in `cells/slicer.sp`. A tracking pair and a cross-coupled latch pair share rppd loads, and two clock switches steer one tail mirrored from vbn between them. The latch tracks while clkp is high and holds while clkn is high. The testbench `benches/slicer.sp` finds the input offset by bisection and times the decision with the input toggling by ±20 mV about that offset each cycle.

## Failures met

**The first draft kept its previous decision.** With the input toggling by ±10 mV, the draft's output never changed sign. The clock's low level (vdd - 0.6 V) is only about 0.47 V above the tail node in the tracking phase, so the latch-side switch leaked about 90 uA into the 20 um latch pair. That positive feedback cancelled most of the 370 ohm load, and the previous decision decayed with a time constant of about 50 ps instead of the 25 ps that the load alone gives. The fix narrows the latch-side switch to 14 um and lowers the load to about 320 ohm. The ±20 mV toggle now resolves at every corner except ss_hot, but a ±10 mV toggle still fails at every corner.

**The stack has no headroom at the input common mode.** The input common mode is vdd - 0.4 V, so at 1.08 V the load, tracking pair, clock switch and tail have to fit in 0.68 V below the gates. The tail node sits at 0.04 to 0.1 V at tt and ss, and the tail is sized for the current that it carries in triode. The tracking pair is 24 um at l = 0.2 um because at 0.13 um the halo implant raises its threshold by about 60 mV. At ss the tail still carries only 0.85 to 0.91 mA while tracking, and at ss_hot the latch does not regenerate to half its swing within the hold. This is not fixed in the slicer. The options are a higher common mode at the receive amplifier's output (about vdd - 0.25 V) or a slicer with more current. A version with two tails and clock-driven dump devices was tried at 3 mA and did not steer cleanly either.

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| decision_ps, ±20 mV toggle | 79.5 | fails | 93.5 | 67 |
| swing_mv | 567 | 292 | 404 | 605 |
| tail_track_ma | 1.62 | 0.91 | 0.85 | 2.02 |
| tail_hold_ma | 1.87 | 1.30 | 1.29 | 2.27 |
| supply_ma | 1.75 | 1.10 | 1.06 | 2.16 |

Over 30 mismatch samples at tt, the offset has a sigma of 5.56 mV and a mean of 0.84 mV, against the 6 mV row.
