* CML latch slicer
.subckt slicer vdd vss inp inn clkp clkn outp outn vbn

* loads, about 370 ohm, so 1.5 mA gives about 550 mV held
xrp vdd outp vss rppd w=3u l=4u
xrn vdd outn vss rppd w=3u l=4u

* tracking pair, 3.2 um2 a device for about 3 mV of pair offset
xm1 outn inp track vss sg13_lv_nmos w=16u l=0.2u ng=4
xm2 outp inn track vss sg13_lv_nmos w=16u l=0.2u ng=4

* latch pair, minimum length for the most gm per fF of node load
xm3 outn outp latch vss sg13_lv_nmos w=20u l=0.13u ng=4
xm4 outp outn latch vss sg13_lv_nmos w=20u l=0.13u ng=4

* clock pair, wide so that the on side drops about 25 mV
xm5 track clkp tail vss sg13_lv_nmos w=32u l=0.13u ng=8
xm6 latch clkn tail vss sg13_lv_nmos w=32u l=0.13u ng=8

* tail from vbn
* At 1.08 V the tail sits at 50 to 100 mV, below saturation, so it is sized for the
* current it carries there rather than by the mirror ratio.
xm7 tail vbn vss vss sg13_lv_nmos w=200u l=0.5u ng=40

* estimated output wiring, 3 fF a side
cwirep outp vss 3f
cwiren outn vss 3f
.ends slicer
