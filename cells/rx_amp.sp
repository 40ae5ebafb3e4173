* Receive amplifier
.subckt rx_amp vdd vss vbn gap gbp gan gbn outp outn

* shared loads
* About 200 ohm for 2.1 mA a side, which puts the output near vdd - 0.43 V.
xrloadp vdd outp vss rppd w=6u l=4.45u
xrloadn vdd outn vss rppd w=6u l=4.45u

* cascodes, gates on vdd
* They keep the four input drains off the slicer node and lift the gain lost to
* the inputs' gds. Kept narrow because their own drains load the output; wider
* ones raise mid but cost bandwidth. There is no cascode bias pin, so the gates
* sit on vdd and supply noise reaches mid as common mode only.
xmcasp outp vdd midp vss sg13_lv_nmos w=34u l=0.13u ng=8
xmcasn outn vdd midn vss sg13_lv_nmos w=34u l=0.13u ng=8

* plus-wire pair, A+ against B+
* 10 um fingers have a lower threshold than 5 um ones, which gives the tails
* about 20 mV more at 1.08 V. 10.4 um2 a device holds the output offset near 5 mV.
xm1a midn gap tail1 vss sg13_lv_nmos w=80u l=0.13u ng=8
xm1b midp gbp tail1 vss sg13_lv_nmos w=80u l=0.13u ng=8

* minus-wire pair, B- against A-
xm2a midn gbn tail2 vss sg13_lv_nmos w=80u l=0.13u ng=8
xm2b midp gan tail2 vss sg13_lv_nmos w=80u l=0.13u ng=8

* tails, 20 times the bias reference for 2 mA each
xmtail1 tail1 vbn vss vss sg13_lv_nmos w=200u l=0.5u ng=20
xmtail2 tail2 vbn vss vss sg13_lv_nmos w=200u l=0.5u ng=20

* estimated route to both slicers
cwirep outp vss 10f
cwiren outn vss 10f
.ends rx_amp
