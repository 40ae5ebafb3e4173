* Receive AC coupling
.subckt coupling vss vcm ap an bp bn gap gan gbp gbn

* series capacitors, 600 fF each
* An amplifier gate loads them with about 160 fF in the far-end case and 65 fF
* at launch, so about 20% of the far-end signal is lost in the divider.
* The bottom plate (MINUS) faces the bridge, whose low source impedance swamps
* its substrate parasitic. The top plate (PLUS) faces the gate node, which sits
* on 8 kohm and would otherwise pick up substrate noise.
xcap gap ap cap_cmim w=20u l=20u
xcan gan an cap_cmim w=20u l=20u
xcbp gbp bp cap_cmim w=20u l=20u
xcbn gbn bn cap_cmim w=20u l=20u

* bottom-plate parasitics, estimated from the kit's rfcmim plate-to-substrate terms at 20 by 20 um
cplateap ap vss 7f
cplatean an vss 7f
cplatebp bp vss 7f
cplatebn bn vss 7f

* bias resistors to vcm, about 8 kohm for a 30 MHz corner with the gate load
xrbap gap vcm vss rppd w=1u l=30u
xrban gan vcm vss rppd w=1u l=30u
xrbbp gbp vcm vss rppd w=1u l=30u
xrbbn gbn vcm vss rppd w=1u l=30u
.ends coupling
