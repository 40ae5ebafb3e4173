* CML transmit driver
.subckt tx_driver vdd vss txp txn np nn vbn

* predriver level shift, 8 mA x 7 ohm holds the output pair's gate high level 60 mV under VDD
xrshift vdd pretop vss rppd w=40u l=0.5u
* predriver loads, 40 ohm for 0.32 V of swing and about 20 ps into the output pair's gates
xrprep pretop pp vss rppd w=10u l=1.3u
xrpren pretop pn vss rppd w=10u l=1.3u
* predriver pair, 4 mA at 60 uA per um keeps its tail above 0.2 V at 1.08 V
xmprep pn txp pretail vss sg13_lv_nmos w=64u l=0.13u ng=16
xmpren pp txn pretail vss sg13_lv_nmos w=64u l=0.13u ng=16
* predriver tail, about 8 mA from vbn
xmpretail pretail vbn vss vss sg13_lv_nmos w=900u l=0.5u ng=90

* output pair, 7 mA a side at 35 uA per um, wide so that the tail stays above 0.18 V at ss_hot
xmoutp nn pp outtail vss sg13_lv_nmos w=200u l=0.13u ng=40
xmoutn np pn outtail vss sg13_lv_nmos w=200u l=0.13u ng=40
* output tail, about 14 mA from vbn
xmouttail outtail vbn vss vss sg13_lv_nmos w=1400u l=0.5u ng=140

* back-termination, 50 ohm a side
xrtp vdd np vss rppd w=16u l=2.8u
xrtn vdd nn vss rppd w=16u l=2.8u

* estimated wiring
.ends tx_driver
