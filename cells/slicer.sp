* CML latch slicer
.subckt slicer vdd vss inp inn clkp clkn outp outn vbn

* loads, about 320 ohm, for a held swing near 550 mV at tt
* Kept low so that the tracking phase clears the previous decision within 100 ps.
xrp vdd outp vss rppd w=3u l=3.4u
xrn vdd outn vss rppd w=3u l=3.4u

* tracking pair, 4.8 um2 a device for 2.5 mV of pair offset
* At l=0.2u the halo implant raises the threshold less than at 0.13u, which buys headroom
* at the vdd - 0.4 V input common mode.
xm1 outn inp track vss sg13_lv_nmos w=24u l=0.2u ng=6
xm2 outp inn track vss sg13_lv_nmos w=24u l=0.2u ng=6

* latch pair, minimum length for the most gm per fF of node load
xm3 outn outp latch vss sg13_lv_nmos w=16u l=0.13u ng=4
xm4 outp outn latch vss sg13_lv_nmos w=16u l=0.13u ng=4

* clock switches, operated in triode
* The low clock level sits only about 0.45 V above the tail, so neither switch turns fully
* off. They are kept narrow to hold the leakage of the off side near 30 uA.
xm5 track clkp tail vss sg13_lv_nmos w=16u l=0.13u ng=4
xm6 latch clkn tail vss sg13_lv_nmos w=14u l=0.13u ng=4

* tail from vbn
* The tail sits at 0.04 to 0.1 V at tt and ss, below saturation, so it is sized for about
* 1.6 mA there rather than by the mirror ratio (2.4 mA when saturated, as at ff).
xm7 tail vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=48

* estimated output wiring, 3 fF a side
cwirep outp vss 3f
cwiren outn vss 3f
.ends slicer
