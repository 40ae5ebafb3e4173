* CML transmit driver
.subckt tx_driver vdd vss txp txn np nn vbn

* predriver loads, 72 ohm for about 0.44 V of swing
* The swing keeps the off output device under 0.4% of the tail at 100 C with bcs
* resistors. The loads go straight to vdd, because a level shift takes the headroom
* that the output tail needs at 1.08 V.
xrprep vdd pp vss rppd w=10u l=2.5u
xrpren vdd pn vss rppd w=10u l=2.5u

* predriver pair, wide enough that the off side leaks little and the gate high stays near vdd
xmprep pn txp pretail vss sg13_lv_nmos w=100u l=0.13u ng=20
xmpren pp txn pretail vss sg13_lv_nmos w=100u l=0.13u ng=20

* predriver tail, 7 mA from vbn
xmpretail pretail vbn vss vss sg13_lv_nmos w=700u l=0.5u ng=70

* output pair, 5 um fingers as in the predriver
* Width sets the output tail's headroom at ss_hot. Minimum length keeps the highest
* threshold, which holds the on device in saturation at ff with N low.
xmoutp nn pp outtail vss sg13_lv_nmos w=360u l=0.13u ng=72
xmoutn np pn outtail vss sg13_lv_nmos w=360u l=0.13u ng=72

* output tail, 12 mA from vbn for 400 mVppd at tt
xmouttail outtail vbn vss vss sg13_lv_nmos w=1200u l=0.5u ng=120

* back-termination, 60 ohm a side
* Above 50 ohm to lift the low-frequency impedance of the silent end, which the
* ratio arms pull under 50 ohm. Higher values raise the reflection near 5 GHz,
* where the drawn core adds about 130 fF at N.
xrtp vdd np vss rppd w=16u l=3.4u
xrtn vdd nn vss rppd w=16u l=3.4u
.ends tx_driver
