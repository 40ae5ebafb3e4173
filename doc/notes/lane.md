# Lane bench

## Run time

One lane pass at ss_cold (130 bits at 10 Gb/s, both ends over the line, about 14 ns of transient) took 16 s of ngspice on one thread, and the whole bench with its two passes took 34 s. The run was `signoff sim signoff/sawdex.toml lane --corner ss_cold` on the schematic, while two other single-threaded simulations shared the machine. A pass must stay under 10 minutes.

## Start offset read through the data

The first start-offset measurement averaged, over the first ten far-end bits, each sample's distance from the mean level of its own bit value. That average holds the intersymbol interference of those ten bits and the echo of the receiving end's own data, about 26 mV rms a sample, so it read 4.8 mV at tt with one amplifier and 9.4 mV after the receive amplifier changed, while the baseline itself had not moved. The measurement now averages the slicer input over four bit periods that end one period before the first far-end bit, and compares that with the midpoint of the mean one and mean zero over the whole pattern. It reads 4.0 mV at tt.

## Slicer outputs by their top-level names

The first run failed because the bench saved the slicer outputs as inner nets of the end (`xnear.rxep`), while they are ports wired to top-level nets (`near_rxep`). ngspice reported the missing vector and the bench stopped with an error, as it must.
