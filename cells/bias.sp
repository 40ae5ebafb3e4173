* Bias mirror
.subckt bias vdd vss ibias vbn vbrx vcm
xbody vdd vss ibias vbn vbrx vcm diode diode bias_body
.ends bias

* Bias body
* The diode and gate ports are one net in bias. The loop bench opens them to read the
* gain of the constant-gm loop.
.subckt bias_body vdd vss ibias vbn vbrx vcm diode gate

* reference diode, one 10 um finger at l 0.5 um, 10 uA per um
* Every driver and slicer tail is drawn from this same finger, because a 5 um finger's
* threshold is about 17 mV higher and would skew every mirror ratio by 12%.
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1

* gate line to the driver and slicer tails, filtered against their kickback
xrgate ibias vbn vss rppd w=0.5u l=5u
xcgate vbn vss cap_cmim w=20u l=20u

* receive reference, 60% from the core and 40% from the bench current at tt
* A pure constant-gm current rises by about 40% from 27 to 100 C and by a further 16%
* with bcs rppd, more than the receive stack can carry at 1.08 V. The fixed share tempers both.
xmfix pfix ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xmpfix pfix pfix vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmrxg rxref pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmrxf rxref pfix vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xmvcg vcm pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmvcf vcm pfix vdd vdd sg13_lv_pmos w=40u l=1u ng=4

* receive tail line, four fingers of the tail
xmrx rxref rxref vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xrrx rxref vbrx vss rppd w=0.5u l=5u
xcrx vbrx vss cap_cmim w=20u l=20u

* common-mode replica, one input finger over the tail voltage
* vcm sits one input Vgs above the drop on rrep, so every tail keeps that drop.
xmrep vcm vcm replica vss sg13_lv_nmos w=10u l=0.2u ng=1
xrrep replica vss vss rppd w=1u l=5.7u
xcvcm vcm vss cap_cmim w=30u l=30u

* constant-gm pair
* At l 0.5 um the product gm1 x Rset holds within 3% over process. At the input
* devices' l 0.2 um it moved by 9% between ss and ff.
xm1 diode diode vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xm2 drain2 gate source vss sg13_lv_nmos w=40u l=0.5u ng=4
xrset source vss vss rppd w=2u l=8.2u

* cascode on vcm
* It holds drain2 near the tail voltage. The core current still moves by about 6%
* from 1.08 to 1.32 V at tt, through vcm and the PMOS mirror's drain voltage.
xm2c pgate vcm drain2 vss sg13_lv_nmos w=40u l=0.2u ng=4

* PMOS mirror, long for a steady ratio over the supply range
xm3 diode pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xm4 pgate pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8

* start-up
* The weak pull-up holds kick high while the core is off, so mkick pulls pgate down into
* the diode. Once the diode rises, msense pulls kick low and mkick turns off.
xmpull kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u
xmsense kick diode vss vss sg13_lv_nmos w=2u l=0.5u
xmkick pgate kick diode vss sg13_lv_nmos w=1u l=0.5u
.ends bias_body
