# Line

The 10 cm line of the lane and port benches is a bench element, not part of the IP. Each wire is four LTRA segments of 2.5 cm (50 ohm, 0.65 ns in all) with a realistic DC resistance, and three loss sections between them. A section holds two series R-L pairs for the skin effect and an R-C shunt for the dielectric, so the loss rises with frequency and the line draws no DC.

## Results

You can run the check with `make line`, which runs `benches/line_ac.sp` in ngspice with the line driven and loaded in 100 ohm differential.

| Figure | Value |
|---|---|
| insertion loss at 1 GHz | 0.49 dB |
| insertion loss at 5 GHz | 1.92 dB |
| worst return loss, 10 MHz to 5 GHz | -30.3 dB (3.1 GHz) |

## Where the loss sits

An LTRA line with its loss in G draws about 9 mA of DC into ground at each end, which shifts every operating point of the lane. With all the loss in R, the line adds a flat 23 ohm that the return loss then reads as a mismatch. The segments therefore carry only the DC resistance, and the frequency-dependent loss sits in the sections between them.

## Design failures

### Common mode in the first check

The first version of the check drove one wire from a single source and left the load's centre floating, so the common mode reflected fully at the far end and the return loss read -6 dB. The check now drives both wires in antiphase and loads each wire in 50 ohm to ground.
