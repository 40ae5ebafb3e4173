# txcore layout

layout/txcore.py draws the transmit core from the kit's PCells and reads every size from cells/tx_driver.sp and cells/hybrid_rc.sp. The rows are stacked upward from the tails to the balance capacitors, and every net runs on a Metal2 bus into its own Metal3 trunk in a channel on the left. The pairs are drawn as two-finger units in ABBA order with a dummy at each end (the output pair in two rows, the second starting with the other device), each bridge's two ratio arms as four interleaved 5 um segments with Rbal and Rd beside them, and the two balance capacitors in one row between two dummies.

## First DRC run

The first row that was drawn (the output pair alone) failed DRC in four ways:

- Every shape was off the 5 nm drawing grid, because bus positions were computed in um and rounded edge by edge. The script now rounds every centre to the grid before it draws a shape around it.
- The Metal1 pads of stacked Via1s on one source strip left notches of 0.11 um (M1.b), because each pad was wider than the 0.16 um strip. One pad now covers every via of a strip.
- Via2 arrays of more than three by three at the trunks broke V2.b1. Their columns are now 0.5 um apart.
- Without substrate ties the N+ areas lay up to 60 um from a tie (LU.b). A ptap1 strip now runs below and above every row of transistors, and the project's own rules script measures the reach as well.

## Simulation time

Magic extracts each finger of a PCell as its own transistor, so the extracted core holds about 400 transistors where the schematic holds 10. The lane transient at tt took 4 min 33 s on the extraction against 38 s on the schematic (`signoff sim signoff/sawdex.toml lane --corner tt`, one thread). The finger width of the tails is kept at the bias reference's 10 um, so the count cannot be lowered without breaking the tails' match to the reference.

## Rows longer than the ties

When the driver was resized (a 360 um output pair in 72 fingers), the pair's row grew to 280 um, past the 90 um ptap1 strips, and 16 N+ areas lay more than 20 um from a tie. The kit's deck and the project's rules script both reported LU.b. The output pair is now split into two rows of at most 90 um, and every ptap1 strip is drawn after the rows, as wide as the widest row.

## Capacitance at N

The extraction puts about 130 fF on each driver output N, against the 30 fF that the schematic estimated. About 50 fF of it lies between the output pair's own drain and source strips. The two drain buses of each pair first ran side by side and coupled 23 fF differentially, so the source bus now runs between them, and the dummies' vss bus runs between the two gate buses. The far-end reflection that this capacitance moves is covered in the driver's notes.

The core is 20,016 um2 (`signoff run signoff/txcore.toml`).
