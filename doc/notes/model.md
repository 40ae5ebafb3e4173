# Lane model

The lane model in model/ is a real-number SystemVerilog model of one lane end and the line. Every part steps on a common 2 ps tick, half a step off the bit grid so that no tick meets a bit boundary. You fit it at a corner with the model bench (`make model`, or `signoff sim signoff/sawdex.toml model --corner C`), which writes `model_parameters.txt` into the bench's run folder.

| part | file | what it computes | parameters and the block run that gives them |
|---|---|---|---|
| driver | driver_model.sv | one symbol of +1 or -1 a bit, 0 while idle, and the launched wave as the sum of one-bit pulses | launch: one-bit pulse at the line port, from the step run |
| line | line_model.sv | each bit delivered to the other end one line delay later, both ways at once | line_delay: from the bench line's LTRA segments |
| hybrid | hybrid_model.sv | bridge output (A+ - B+) - (A- - B-), the far end's arrived bits through the through response plus this end's bits through the echo response | through, echo: one-bit pulses at the bridge, from the step run |
| AC coupling | coupling_model.sv | gates = gain x bridge x s tau / (1 + s tau) | coupling_gain at 1 GHz and coupling_corner, from the receive-path AC run |
| receive amplifier | amplifier_model.sv | one pole, out = gain x gates / (1 + s / (2 pi bandwidth)) | amplifier_gain at 100 MHz and amplifier_bandwidth, from the same AC run |
| slicer | slicer_model.sv | decision = in > offset on the falling clock, held until the next | slicer_offset, from a slow ramp up and down through both slicers |

The step run is two transients of the lane bench's own circuit, both ends over the bench line with txcore extracted. In the first the near end sends one bit low and then a long run of ones while the far end idles balanced, and in the second the near end stays low. Half their difference is the response to a full swing, and that step less itself one bit later is the pulse of one bit. The far end's reflection and the line's loss are therefore inside the through and echo pulses, and the line part carries only the delay. The launch pulse stops where the first reflection returns to the near port.

The model starts from rest, as the transistor lane does: before the first bit every symbol is 0, the filters are at zero, and the driver idles balanced.

## Agreement with the transistors

The model bench runs the transistor lane on the same 130-bit pattern at the corners given to `--compare-at` (tt in signoff/sawdex.toml), with the slicers clocked at the model's eye centres. Run `make model` for the figures at tt. The first fit, before the change below, read 144.5 mV of model eye against 155.4 mV on transistors (7.0%) in the `signoff sim` run of the model bench at tt, txcore extracted.

## A one-bit pulse out of the balanced start was too wide

The first fit took each pulse from one bit sent out of the balanced start (data at the mean level, then one 1, then the mean again), less a quiet run. Its superposition over the lane pattern swung the slicer input to about +-300 mV where the transistor lane swings +-200 mV, and the eye read 25 mV with no width. The driver switches fully, so going from balance to a 1 takes about half the edge, while returning to balance takes the rest of the predriver's slew. The launched pulse was 223 mV high and decayed over 150 ps, and the sum of its shifted copies settled at 300 mV instead of 200 mV. The pulses are now taken from a full-swing step (one bit low, then ones, less a run that stays low), halved, less the same step one bit later. The superposition then settles at 185 mV of launch, and the model's slicer input follows the transistor lane's within about 10 mV over the pattern.

## Verilator dropped the line's delayed assignments

The first line model carried each bit with an intra-assignment delay (`to_far_symbol <= #(delay) near_symbol`). Icarus ran it as a transport delay, while the Verilator build delivered other values from 1.1 ns on, where the far end's first bits arrive. The line now keeps the arrival times in a ring of 64 slots and delivers each bit from a process of its own, and the Icarus and Verilator runs of the lane pattern agree to the last printed digit.

## Long records lost their time axis

The model testbench first wrote each sample's time with five significant digits. Over one period of PRBS15 (4.1 us) that is a step of 100 ps, so the eye code read a waveform whose samples sat in bunches, and the first long-record table showed eyes of 1 to 8 mV, or closed, with no errors. The time is now written with eleven digits. On the 130-bit pattern (under 15 ns) the step had been 1 ps, so the model bench's figures did not change.

## What the long records show

Over 40950 bits of 8b/10b-coded PRBS15 in each direction the model's eye is 99.9 mV at tt and 68.4 mV at ss_hot (`doc/model_long.md`), against 144.5 mV and 119.0 mV on the 130-bit pattern. The through pulse has a tail of about -5 mV a bit at the bridge for ten bits, which points to the coils' magnetizing inductance, and the echo carries the far end's reflection 13 bits after each bit. The 130-bit pattern does not reach the worst runs of disparity and reflection that a long record holds. No transistor run of a long record was made.
