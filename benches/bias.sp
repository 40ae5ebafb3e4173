* Bias loop and start-up bench

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 100u

* loop opened between the diode and the gate of M2
* The inductor closes the loop at DC and the capacitor drives the gate alone in AC.
* A copy of M2 on the diode side keeps that node's load.
xloop vdd 0 ib vbn vbrx vcm diode gate bias_body
lbreak diode gate 1e9
cinject drive gate 1e3
vdrive drive 0 dc 0 ac 1
xmload loaddrain diode loadsource 0 sg13_lv_nmos w=40u l=0.5u ng=4
rload loadsource 0 1k
vload loaddrain 0 {vdd/2}

* whole cell on a supply ramp from zero
* Both receive tails load vbrx, with their drains at their working voltage.
vramp vddr 0 pwl(0 0 10u {vdd})
iramp vddr ibr 100u
xstart vddr 0 ibr vbnr vbrxr vcmr bias
xtail1 tail1 vbrxr 0 0 sg13_lv_nmos w=640u l=0.5u ng=64
xtail2 tail2 vbrxr 0 0 sg13_lv_nmos w=640u l=0.5u ng=64
vtail1 tail1 0 0.25
vtail2 tail2 0 0.25

.control
save v(diode) v(gate) v(vcmr) i(vtail1) v(vddr)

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
* The supply at which a tail passes half its final current shows that the core has left
* its zero-current state before the supply reaches its working range.
tran 5n 20u
let tail_ma = -1e3 * i(vtail1)
meas tran tail_final find tail_ma at=20u
meas tran vcm_final find v(vcmr) at=20u
let tail_half = 0.5 * tail_final
meas tran tail_started when tail_ma=tail_half cross=last
meas tran startup_vdd_v find v(vddr) at=tail_started
meas tran tail_max max tail_ma from=15u to=20u
meas tran tail_min min tail_ma from=15u to=20u
let tail_ripple_pct = 100 * (tail_max - tail_min) / tail_final
echo "tail_final_ma = $&tail_final"
echo "tail_ripple_pct = $&tail_ripple_pct"
echo "vcm_final_v = $&vcm_final"
.endc
.end
