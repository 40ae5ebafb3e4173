* Bias mirror
.subckt bias vdd vss ibias vbn vcm

* reference diode, 10 uA per um of width at l 0.5 um for every tail in the lane
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* gate line to every tail, filtered against kickback from the clocked tails
xrgate ibias vbn vss rppd w=0.5u l=5u
xcgate vbn vss cap_cmim w=20u l=20u

* receive common mode, two thirds of the supply, about 0.8 V
xrtop vdd vcm vss rppd w=1u l=15u
xrbot vcm vss vss rppd w=1u l=30u
xcvcm vcm vss cap_cmim w=30u l=30u
.ends bias
