* Bias loop and start-up bench

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 100u

* loop opened between the diode and the gate of M2
* The inductor closes the loop at DC and the capacitor drives the gate alone in AC.
* A copy of M2 stands on the diode side to keep that node's load.
xcore vdd 0 diode gate pgate vcm bias_core
lbreak diode gate 1
cinject drive gate 1
vdrive drive 0 dc 0 ac 1
xmload loaddrain diode loadsource 0 sg13_lv_nmos w=40u l=0.5u ng=4
rload loadsource 0 1k
vload loaddrain 0 {vdd/2}

* rest of bias on pgate and vcm, as in the cell
xmvcg vcm pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmrxg rxref pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmrx rxref rxref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
xmrep vcm vcm replica 0 sg13_lv_nmos w=10u l=0.2u ng=1
xrrep replica 0 0 rppd w=1u l=5.7u
xcvcm vcm 0 cap_cmim w=30u l=30u

* whole cell on a supply ramp from zero, loaded by both receive tails at their working drain voltage
vramp vddr 0 pwl(0 0 10u {vdd})
iramp vddr ibr 100u
xstart vddr 0 ibr vbn vbrx vcmr bias
xtail1 tail1 vbrx 0 0 sg13_lv_nmos w=640u l=0.5u ng=64
xtail2 tail2 vbrx 0 0 sg13_lv_nmos w=640u l=0.5u ng=64
vtail1 tail1 0 0.25
vtail2 tail2 0 0.25

.control
save v(diode) v(gate) v(vbrx) v(vcmr) i(vtail1) v(vddr)

* loop gain, peak over frequency
* The current loop feeds back positively, so it is stable while its gain stays below one.
ac dec 20 1k 100g
let loop = v(diode) / v(gate)
let loop_mag = mag(loop)
meas ac loop_peak max loop_mag
meas ac loop_dc find loop_mag at=1k
let loop_gain_db = 20 * log10(loop_peak)
let loop_dc_db = 20 * log10(loop_dc)
echo "loop_gain_db = $&loop_gain_db"
echo "loop_dc_db = $&loop_dc_db"

* start-up from zero supply, 10 us ramp
* The supply at which the tail passes half its final current shows that the core has left
* its zero-current state before the supply reaches its working range.
tran 5n 20u
let tail_ma = -1e3 * i(vtail1)
meas tran tail_final find tail_ma at=20u
meas tran vcm_final find v(vcmr) at=20u
let tail_half = 0.5 * tail_final
meas tran tail_started when tail_ma=tail_half cross=last
meas tran startup_vdd_v find v(vddr) at=tail_started
echo "tail_final_ma = $&tail_final"
echo "vcm_final_v = $&vcm_final"
.endc
.end
