* Receive amplifier
.subckt rx_amp vdd vss vbrx gap gbp gan gbn outp outn

* shared loads, about 210 ohm
* The inputs' gds at l 0.2 um takes about a fifth of the gain, so the drop is near
* 0.4 V at tt rather than 0.3 V.
xrloadp vdd outp vss rppd w=8u l=6.3u
xrloadn vdd outn vss rppd w=8u l=6.3u

* plus-wire pair, A+ against B+
* 20 um2 a device holds the output offset sigma near 5 mV.
xm1a outn gap tail1 vss sg13_lv_nmos w=100u l=0.2u ng=10
xm1b outp gbp tail1 vss sg13_lv_nmos w=100u l=0.2u ng=10

* minus-wire pair, B- against A-
xm2a outn gbn tail2 vss sg13_lv_nmos w=100u l=0.2u ng=10
xm2b outp gan tail2 vss sg13_lv_nmos w=100u l=0.2u ng=10

* tails, 16 times the receive reference
xmtail1 tail1 vbrx vss vss sg13_lv_nmos w=640u l=0.5u ng=64
xmtail2 tail2 vbrx vss vss sg13_lv_nmos w=640u l=0.5u ng=64

* estimated route to both slicers
cwirep outp vss 10f
cwiren outn vss 10f
.ends rx_amp
