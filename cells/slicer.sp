* CML latch slicer
.subckt slicer vdd vss inp inn clkp clkn outp outn vbn
* vbn is not connected. It stays in the port list so that the lane end's instances keep their order.

* loads, about 300 ohm
xrp vdd outp vss rppd w=3u l=3u
xrn vdd outn vss rppd w=3u l=3u

* tracking pair
* Short and narrow for about 30 fF a side while tracking, 2.1 um2 a device.
xm1 outn inp track vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 outp inn track vss sg13_lv_nmos w=16u l=0.13u ng=8

* kickback neutralization, each input to its own-side output
* The full-swing reversal at the start of tracking couples through the pair's
* gate-drain overlap and moved the 20 mV input by half its value. These cancel it
* differentially and also remove most of the Miller part of the input capacitance.
xcnp inp outp cap_cmim w=2.2u l=2.2u
xcnn inn outn cap_cmim w=2.2u l=2.2u

* latch pair, minimum length for the most gm per fF
xm3 outn outp latch vss sg13_lv_nmos w=20u l=0.13u ng=8
xm4 outp outn latch vss sg13_lv_nmos w=20u l=0.13u ng=8

* clock pair as the switched tails, driven rail to rail
* No current source sits below them, because at 1.08 V the latch pair's gates are
* only about 0.3 V below vdd. Each phase draws what its pair and the loads allow.
xm5 track clkp vss vss sg13_lv_nmos w=32u l=0.13u ng=4
xm6 latch clkn vss vss sg13_lv_nmos w=48u l=0.13u ng=8

* estimated output wiring, with 1 fF for the bottom plates of the neutralization caps
cwirep outp vss 4f
cwiren outn vss 4f
.ends slicer
