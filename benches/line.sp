* Lossy 10 cm line pair
* Two uncoupled 50 ohm lines of 10 cm, 0.65 ns, in four LTRA segments. The
* segments carry the DC resistance. Between them, series R-L sections add a
* loss that rises with frequency, and series R-C shunts add a dielectric loss
* that draws no DC.
.subckt line_wire in out gnd
o1 in gnd n1 gnd wire25
xloss1 n1 m1 gnd line_loss
o2 m1 gnd n2 gnd wire25
xloss2 n2 m2 gnd line_loss
o3 m2 gnd n3 gnd wire25
xloss3 n3 m3 gnd line_loss
o4 m3 gnd out gnd wire25
.model wire25 ltra r=5 l=325n g=0 c=130p len=0.025
.ends line_wire

* skin and dielectric section, about 0.7 dB at 5 GHz
.subckt line_loss in out gnd
rskin1 in s1 3
lskin1 in s1 0.24n
rskin2 s1 out 2.2
lskin2 s1 out 0.09n
rdiel out d1 700
cdiel d1 gnd 0.14p
.ends line_loss

.subckt line inp inn outp outn gnd
xwirep inp outp gnd line_wire
xwiren inn outn gnd line_wire
.ends line
