* Hybrid transformer model
.subckt transformer p1 p2 s1 s2 vss

* The kit has no inductor, so this cell is a lumped model of one 1:1 coil
* pair and uses ideal R, L, C and K on purpose. The metal resistors carry
* tc1 against tnom 27 C, the substrate resistors none.

* coil 1, dot at p1
* 4.9 ohm at DC rising to 12.5 ohm, corner near 3 GHz
rp p1 pskin 2 tc1=3.9e-3
rpskin pskin pmain 10.5 tc1=3.9e-3
rpinner pskin pinner 4 tc1=3.9e-3
* kept small because it is uncoupled and adds to the leakage
lpinner pinner pmain 0.75n
lp pmain p2 10n

* coil 2, dot at s1
rs s1 sskin 2 tc1=3.9e-3
rsskin sskin smain 10.5 tc1=3.9e-3
rsinner sskin sinner 4 tc1=3.9e-3
lsinner sinner smain 0.75n
ls smain s2 10n

* coupling, 9 nH mutual for 57 ohm at 1 GHz
kcoil lp ls 0.9

* inter-winding capacitance, half at each end
cwind1 p1 s1 15f
cwind2 p2 s2 15f

* substrate under each terminal
* 250 ohm puts about two thirds of the loss at 5 GHz here, off the series path
coxp1 p1 subp1 20f
rsubp1 subp1 vss 250
csubp1 subp1 vss 5f
coxp2 p2 subp2 20f
rsubp2 subp2 vss 250
csubp2 subp2 vss 5f
coxs1 s1 subs1 20f
rsubs1 subs1 vss 250
csubs1 subs1 vss 5f
coxs2 s2 subs2 20f
rsubs2 subs2 vss 250
csubs2 subs2 vss 5f
.ends transformer
