* CML latch slicer with preamplifier
.subckt slicer vdd vss inp inn clkp clkn outp outn vbn

* preamplifier loads, about 435 ohm
* They set the preamplifier's pole near 21 ps at tt and 26 ps at 1.08 V and 100 C, so that
* a bit after a long run reaches the latch nearly as soon as a bit after a toggle. The gain
* is about 2.7 at tt and 1.67 at 1.08 V and 100 C, where the tail has least headroom.
xrap vdd ap vss rppd w=3u l=5u
xran vdd an vss rppd w=3u l=5u

* preamplifier pair, 4 um2 a device for the offset, about 40 fF a side at the input
* At l 0.2 um the halo implant adds less mismatch and less threshold than at 0.13 um,
* which leaves the preamplifier tail more headroom.
xm1 an inp ptail vss sg13_lv_nmos w=20u l=0.2u ng=8
xm2 ap inn ptail vss sg13_lv_nmos w=20u l=0.2u ng=8

* preamplifier tail, thirty fingers of the bias reference
* The pair needs about 0.5 V of Vgs at the input common mode, so the tail runs in triode:
* 2.2 mA with 110 mV across it at tt, and 0.9 mA with 37 mV at 1.08 V and 100 C. Thirty
* fingers rather than twenty pass 34% more at tt and 14% more at 1.08 V and 100 C, for 12%
* and 8% more gain, which divides the latch's own offset more. Forty fingers gave little
* more at 1.08 V and 100 C and raised the input capacitance and the kickback at ff.
xm3 ptail vbn vss vss sg13_lv_nmos w=300u l=0.5u ng=30

* preamplifier neutralization, each input to its in-phase output
* About 14 fF, above the pair's gate-drain overlap, which also cancels most of the Miller
* capacitance at the input and halves the kickback of a full reversal at tt.
xc1 inp ap cap_cmim w=3.1u l=3.1u
xc2 inn an cap_cmim w=3.1u l=3.1u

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

* tracking pair, its offset divided only by the preamplifier's gain
* At l 0.16 um its length mismatch, a fixed 2 nm whatever the width, is a fifth smaller
* than at 0.13 um. Wider or longer pairs load the preamplifier's outputs and slow its pole.
xm6 outn ap track vss sg13_lv_nmos w=12u l=0.16u ng=8
xm7 outp an track vss sg13_lv_nmos w=12u l=0.16u ng=8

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
* The tracking switch is wide so that it drops about 30 mV and no longer degenerates the
* tracking pair: its gain over the latch pair's offset rises, and it clears the last
* decision sooner.
xm10 track clkp vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xm11 latch clkn vss vss sg13_lv_nmos w=64u l=0.13u ng=8

* estimated wiring, with 1.9 fF a side for the bottom plates of the neutralization caps
cwireap ap vss 2.9f
cwirean an vss 2.9f
cwirep outp vss 4f
cwiren outn vss 4f
.ends slicer
