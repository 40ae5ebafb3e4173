* Port bench: echo, return loss and far-end reflection in both data states
.include cells/txcore.sp
.include cells/sawdex_end.sp
.include benches/line.sp

* supplies and references
vdd vdd 0 {vdd}
ibias1 vdd ib1 100u
ibias2 vdd ib2 100u
ibias3 vdd ib3 100u
ibias4 vdd ib4 100u
vclkp ck 0 {vdd}
vclkn ckb 0 0

* serializer levels
vhigh dhigh 0 {vdd}
vlow dlow 0 {vdd-0.3}

* txp high: echo end into a line ended in 100 ohm
rtxp1 dhigh tx1p 50
rtxn1 dlow tx1n 50
rck1p ck ck1p 50
rck1n ckb ck1n 50
xend1 vdd 0 ib1 tx1p tx1n pin1p pin1n ck1p ck1n e1p e1n o1p o1n sawdex_end
xline1 pin1p pin1n far1p far1n 0 line
rfar1p far1p far1c 50
rfar1n far1n far1c 50
cfar1c far1c 0 10p

* The driver is held, so its output current is injected across the extracted
* core's inner nets N+ and N-, which ngspice reaches by their flattened names.
iecho1 xend1.xcore.np xend1.xcore.nn dc 0 ac 1

* txn high: echo end into a line ended in 100 ohm
rtxp2 dlow tx2p 50
rtxn2 dhigh tx2n 50
rck2p ck ck2p 50
rck2n ckb ck2n 50
xend2 vdd 0 ib2 tx2p tx2n pin2p pin2n ck2p ck2n e2p e2n o2p o2n sawdex_end
xline2 pin2p pin2n far2p far2n 0 line
rfar2p far2p far2c 50
rfar2n far2n far2c 50
cfar2c far2c 0 10p
iecho2 xend2.xcore.np xend2.xcore.nn dc 0 ac 1

* txp high: silent end fed through the line from 100 ohm at the far end
rtxp3 dhigh tx3p 50
rtxn3 dlow tx3n 50
rck3p ck ck3p 50
rck3n ckb ck3n 50
xend3 vdd 0 ib3 tx3p tx3n pin3p pin3n ck3p ck3n e3p e3n o3p o3n sawdex_end
vmeter3p line3p pin3p 0
vmeter3n line3n pin3n 0
xline3 line3p line3n far3p far3n 0 line
rsource3p far3p s3p 50
rsource3n far3n s3n 50
vsource3p s3p s3c dc 0 ac 0.5
vsource3n s3n s3c dc 0 ac -0.5
csource3c s3c 0 10p

* txn high: silent end fed through the line from 100 ohm at the far end
rtxp4 dlow tx4p 50
rtxn4 dhigh tx4n 50
rck4p ck ck4p 50
rck4n ckb ck4n 50
xend4 vdd 0 ib4 tx4p tx4n pin4p pin4n ck4p ck4n e4p e4n o4p o4n sawdex_end
vmeter4p line4p pin4p 0
vmeter4n line4n pin4n 0
xline4 line4p line4n far4p far4n 0 line
rsource4p far4p s4p 50
rsource4n far4n s4n 50
vsource4p s4p s4c dc 0 ac 0.5
vsource4n s4n s4c dc 0 ac -0.5
csource4c s4c 0 10p

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 5g

* txp high: echo at the amplifier's two pairs against the launch at the pins
let launch = v(pin1p) - v(pin1n)
let echo = (v(xend1.gap) - v(xend1.gbp)) - (v(xend1.gan) - v(xend1.gbn))
let launch_re = real(launch)
let launch_im = imag(launch)
let echo_re = real(echo)
let echo_im = imag(echo)

* txp high: reflection at the silent end's pins
let vpins = v(pin3p) - v(pin3n)
let ipins = (i(vmeter3p) - i(vmeter3n)) / 2
let reflection = (vpins - 100 * ipins) / (vpins + 100 * ipins)
let reflection_re = real(reflection)
let reflection_im = imag(reflection)
wrdata port_txp.dat launch_re launch_im echo_re echo_im reflection_re reflection_im

* txn high: the same two readings
let launch = v(pin2p) - v(pin2n)
let echo = (v(xend2.gap) - v(xend2.gbp)) - (v(xend2.gan) - v(xend2.gbn))
let launch_re = real(launch)
let launch_im = imag(launch)
let echo_re = real(echo)
let echo_im = imag(echo)
let vpins = v(pin4p) - v(pin4n)
let ipins = (i(vmeter4p) - i(vmeter4n)) / 2
let reflection = (vpins - 100 * ipins) / (vpins + 100 * ipins)
let reflection_re = real(reflection)
let reflection_im = imag(reflection)
wrdata port_txn.dat launch_re launch_im echo_re echo_im reflection_re reflection_im
.endc
.end
