* Receive AC coupling
.subckt coupling vss vcm ap an bp bn gap gan gbp gbn

* series capacitors, 1 pF each
* An amplifier gate loads them with about 320 fF in the far-end case, because the
* uncascoded inputs carry Miller charge, so about a quarter of the signal is lost in the divider.
* The bottom plate (MINUS) faces the bridge, whose low source impedance swamps
* its substrate parasitic. The top plate (PLUS) faces the gate node, which sits
* on 5 kohm and would otherwise pick up substrate noise.
xcap gap ap cap_cmim w=26u l=26u
xcan gan an cap_cmim w=26u l=26u
xcbp gbp bp cap_cmim w=26u l=26u
xcbn gbn bn cap_cmim w=26u l=26u

* bottom-plate parasitics, estimated from the kit's rfcmim plate-to-substrate terms at 26 by 26 um
cplateap ap vss 12f
cplatean an vss 12f
cplatebp bp vss 12f
cplatebn bn vss 12f

* bias resistors to vcm, about 5 kohm for a 25 MHz corner with the gate load
xrbap gap vcm vss rppd w=1u l=20u
xrban gan vcm vss rppd w=1u l=20u
xrbbp gbp vcm vss rppd w=1u l=20u
xrbbn gbn vcm vss rppd w=1u l=20u
.ends coupling
