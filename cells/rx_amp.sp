* Receive amplifier
.subckt rx_amp vdd vss vbn gap gbp gan gbn outp outn

* shared loads, about 210 ohm, so 2 mA a side puts the output common mode near vdd - 0.4 V
xrloadp vdd outp vss rppd w=6u l=4.6u
xrloadn vdd outn vss rppd w=6u l=4.6u

* plus-wire pair, A+ against B+
* Wide and short for a gm/Id near 12, which keeps vgs low enough for the tail at 1.08 V.
xm1a outn gap tail1 vss sg13_lv_nmos w=110u l=0.13u ng=22
xm1b outp gbp tail1 vss sg13_lv_nmos w=110u l=0.13u ng=22

* minus-wire pair, B- against A-
xm2a outn gbn tail2 vss sg13_lv_nmos w=110u l=0.13u ng=22
xm2b outp gan tail2 vss sg13_lv_nmos w=110u l=0.13u ng=22

* tails, 2 mA each at 10 uA/um plus channel-length modulation
xmtail1 tail1 vbn vss vss sg13_lv_nmos w=180u l=0.5u ng=18
xmtail2 tail2 vbn vss vss sg13_lv_nmos w=180u l=0.5u ng=18

* estimated route to both slicers
cwirep outp vss 10f
cwiren outn vss 10f
.ends rx_amp
