* Bias mirror
.subckt bias vdd vss ibias vbn vcm

* reference diode, one 10 um finger at l 0.5 um, 10 uA per um
* Every tail in the lane is drawn from this same finger, because a 5 um finger's
* threshold is about 17 mV higher and would skew every mirror ratio by 12%.
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1
* gate line to every tail, filtered against kickback from the clocked tails
xrgate ibias vbn vss rppd w=0.5u l=5u
xcgate vbn vss cap_cmim w=20u l=20u

* receive common mode, two thirds of the supply, about 0.8 V
xrtop vdd vcm vss rppd w=1u l=15u
xrbot vcm vss vss rppd w=1u l=30u
xcvcm vcm vss cap_cmim w=30u l=30u
.ends bias
