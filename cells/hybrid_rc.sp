* Hybrid ratio arms and balance
.subckt hybrid_rc vdd vss np nn xap xbp xan xbn ap bp an bn

* ratio arms, 10 ohm from each driver node into its two coils
xraap np xap vss rppd w=20u l=0.5u
xrabp np xbp vss rppd w=20u l=0.5u
xraan nn xan vss rppd w=20u l=0.5u
xrabn nn xbn vss rppd w=20u l=0.5u

* difference resistors, 50 ohm across each bridge's difference port
xrdp ap bp vss rppd w=16u l=2.8u
xrdn an bn vss rppd w=16u l=2.8u

* balance termination, 50 ohm to VDD like the line
xrbalp vdd bp vss rppd w=16u l=2.8u
xrbaln vdd bn vss rppd w=16u l=2.8u

* replica of the pin's pad and ESD capacitance, about 140 fF
xcbalp bp vss cap_cmim w=9.6u l=9.6u
xcbaln bn vss cap_cmim w=9.6u l=9.6u
.ends hybrid_rc
