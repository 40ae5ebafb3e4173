* Line loss and match
.include line.sp

* one end driven differentially from 100 ohm, the other in 100 ohm
vsourcep srcp 0 dc 0 ac 0.5
vsourcen srcn 0 dc 0 ac -0.5
rsourcep srcp inp 50
rsourcen srcn inn 50
xline inp inn outp outn 0 line
rloadp outp 0 50
rloadn outn 0 50

.control
ac dec 100 10meg 10g

* insertion loss, twice the far voltage over the open-circuit source
let through = 2 * (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let loss_db = -db(through)
meas ac loss_1ghz_db find loss_db at=1e9
meas ac loss_5ghz_db find loss_db at=5e9

* return loss at the driven end
let zin = (v(inp) - v(inn)) / (-i(vsourcep))
let rl_db = db((zin - 100) / (zin + 100))
meas ac return_loss_db max rl_db from=10e6 to=5e9
.endc
.end
