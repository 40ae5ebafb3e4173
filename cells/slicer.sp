* CML latch slicer with preamplifier
.subckt slicer vdd vss inp inn clkp clkn outp outn vbn

* preamplifier loads, about 870 ohm
* The drop is about 0.43 V at tt. At 1.08 V and 100 C the tail carries only about half
* its current, and these loads still hold the gain near 2 there.
xrap vdd ap vss rppd w=3u l=10u
xran vdd an vss rppd w=3u l=10u

* preamplifier pair, 4 um2 a device for the offset, about 40 fF a side at the input
* At l 0.2 um the halo implant adds less mismatch and less threshold than at 0.13 um,
* which leaves the preamplifier tail more headroom.
xm1 an inp ptail vss sg13_lv_nmos w=20u l=0.2u ng=8
xm2 ap inn ptail vss sg13_lv_nmos w=20u l=0.2u ng=8

* preamplifier tail, ten fingers of the bias reference for 1 mA
* At 1.08 V it runs in triode with about 70 mV across it, because the pair needs about
* 0.5 V of Vgs at the bottom of the input range. The higher loads make up the gain.
xm3 ptail vbn vss vss sg13_lv_nmos w=100u l=0.5u ng=10

* preamplifier neutralization, each input to its in-phase output
* Slightly larger than the pair's gate-drain overlap, because the higher gain left
* 1 to 2 fF of Miller capacitance at the input.
xc1 inp ap cap_cmim w=2.8u l=2.8u
xc2 inn an cap_cmim w=2.8u l=2.8u

* latch loads, about 360 ohm
xrp vdd outp vss rppd w=3u l=3.6u
xrn vdd outn vss rppd w=3u l=3.6u

* extra loads while tracking
* They lower the load to about 40% only while clkn is low, so the last decision
* is cleared within the tracking phase while the hold keeps the full loop gain.
* The switches are kept narrow because their drain junctions load the outputs through
* the resistors in the hold and slow the regeneration.
xm4 sp clkn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
xm5 sn clkn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
xrtp sp outp vss rppd w=3u l=1u
xrtn sn outn vss rppd w=3u l=1u

* tracking pair
xm6 outn ap track vss sg13_lv_nmos w=12u l=0.13u ng=8
xm7 outp an track vss sg13_lv_nmos w=12u l=0.13u ng=8

* latch kickback neutralization, each preamplifier output to its in-phase latch output
* The full-swing reversal at the start of tracking couples back through the tracking
* pair's gate-drain overlap. These cancel it differentially.
xc3 ap outp cap_cmim w=2.2u l=2.2u
xc4 an outn cap_cmim w=2.2u l=2.2u

* latch pair, minimum length for the most gm per fF
* 28 um is the fastest width at ss and 1.08 V. Wider pairs add more capacitance than gm.
xm8 outn outp latch vss sg13_lv_nmos w=28u l=0.13u ng=8
xm9 outp outn latch vss sg13_lv_nmos w=28u l=0.13u ng=8

* clock pair as the switched tails, driven rail to rail
* No current source sits below the latch pair, because at 1.08 V its gates are only
* about 0.35 V below vdd. Each phase draws what its pair and the loads allow.
xm10 track clkp vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xm11 latch clkn vss vss sg13_lv_nmos w=64u l=0.13u ng=8

* estimated wiring, with 1.6 fF a side for the bottom plates of the neutralization caps
cwireap ap vss 2.6f
cwirean an vss 2.6f
cwirep outp vss 4f
cwiren outn vss 4f
.ends slicer
