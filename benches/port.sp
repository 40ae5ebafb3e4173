* Port bench: echo, return loss and far-end reflection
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
vdata dmid 0 {vdd-0.15}

* case 1, AC into the data input, far end of the line in 100 ohm
vtxp1 s1p dmid dc 0 ac 0.5
vtxn1 s1n dmid dc 0 ac -0.5
rtxp1 s1p tx1p 50
rtxn1 s1n tx1n 50
rck1p ck ck1p 50
rck1n ckb ck1n 50
xend1 vdd 0 ib1 tx1p tx1n pin1p pin1n ck1p ck1n e1p e1n o1p o1n sawdex_end
xline1 pin1p pin1n far1p far1n 0 line
rfar1p far1p far1c 50
rfar1n far1n far1c 50
cfar1c far1c 0 10p

* case 2, the pins driven from 100 ohm, data held at the mean
rtxp2 dmid tx2p 50
rtxn2 dmid tx2n 50
rck2p ck ck2p 50
rck2n ckb ck2n 50
xend2 vdd 0 ib2 tx2p tx2n pin2p pin2n ck2p ck2n e2p e2n o2p o2n sawdex_end
vport2p s2p 0 dc 0 ac 0.5
vport2n s2n 0 dc 0 ac -0.5
rport2p s2p b2p 50
rport2n s2n b2n 50
cblock2p b2p pin2p 1n
cblock2n b2n pin2n 1n

* case 3, AC into the data input, far end a silent end
vtxp3 s3p dmid dc 0 ac 0.5
vtxn3 s3n dmid dc 0 ac -0.5
rtxp3 s3p tx3p 50
rtxn3 s3n tx3n 50
rck3p ck ck3p 50
rck3n ckb ck3n 50
xend3 vdd 0 ib3 tx3p tx3n pin3p pin3n ck3p ck3n e3p e3n o3p o3n sawdex_end
xline3 pin3p pin3n far3p far3n 0 line
vmeter3p far3p pin4p 0
vmeter3n far3n pin4n 0
rtxp4 dmid tx4p 50
rtxn4 dmid tx4n 50
rck4p ck ck4p 50
rck4n ckb ck4n 50
xend4 vdd 0 ib4 tx4p tx4n pin4p pin4n ck4p ck4n e4p e4n o4p o4n sawdex_end

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 5g

* echo at the amplifier's two pairs against the launch at the pins
let launch = v(pin1p) - v(pin1n)
let echo = (v(xend1.gap) - v(xend1.gbp)) - (v(xend1.gan) - v(xend1.gbn))
let launch_re = real(launch)
let launch_im = imag(launch)
let echo_re = real(echo)
let echo_im = imag(echo)

* reflection at our pins, incident wave 0.5
let gamma = (v(pin2p) - v(pin2n) - 0.5) / 0.5
let gamma_re = real(gamma)
let gamma_im = imag(gamma)

* reflection of the silent far end
let vfar = v(pin4p) - v(pin4n)
let ifar = (i(vmeter3p) - i(vmeter3n)) / 2
let far = (vfar - 100 * ifar) / (vfar + 100 * ifar)
let far_re = real(far)
let far_im = imag(far)

wrdata port.dat launch_re launch_im echo_re echo_im gamma_re gamma_im far_re far_im
.endc
.end
