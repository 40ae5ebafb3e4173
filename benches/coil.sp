* Coil bench
* two-port view, p2 and s2 grounded, s1 open
vport drive 0 dc 0 ac 1
rport drive p1 50
xcoil p1 0 s1 0 0 transformer

* transmit view, N on p1 and s2, A and B grounded
vtx txdrive 0 dc 0 ac 1
rtx txdrive n 50
xtx n 0 0 n 0 transformer

.control
ac dec 200 10meg 20g

* port impedances from node voltage and source current
let z11 = v(p1)/(-i(vport))
let z21 = v(s1)/(-i(vport))
let ztx = v(n)/(-i(vtx))
let x11 = imag(z11)
let r11 = real(z11)
let x21 = imag(z21)
let q11 = x11/r11
let rbranch = real((v(p1) - v(xcoil.pmain))/i(l.xcoil.lp))
let rtx = real(ztx)
let xtx = imag(ztx)

* rows
meas ac q_5ghz find q11 at=5e9
meas ac xm_1ghz_ohm find x21 at=1e9
meas ac srf_hz when x11=0 fall=1
let srf_ghz = srf_hz/1e9
print q_5ghz xm_1ghz_ohm srf_ghz

* inductance and coupling at 100 MHz
meas ac x11_100mhz find x11 at=100e6
meas ac x21_100mhz find x21 at=100e6
let l_nh = x11_100mhz/(2*pi*100e6)*1e9
let k = x21_100mhz/x11_100mhz

* series branch resistance
meas ac rseries_10mhz_ohm find rbranch at=10e6
meas ac rseries_5ghz_ohm find rbranch at=5e9
meas ac rport_5ghz_ohm find r11 at=5e9

* impedance seen from N in transmit
meas ac rtx_1ghz_ohm find rtx at=1e9
meas ac xtx_1ghz_ohm find xtx at=1e9
meas ac rtx_5ghz_ohm find rtx at=5e9
meas ac xtx_5ghz_ohm find xtx at=5e9
print l_nh k rseries_10mhz_ohm rseries_5ghz_ohm rport_5ghz_ohm
print rtx_1ghz_ohm xtx_1ghz_ohm rtx_5ghz_ohm xtx_5ghz_ohm
.endc
.end
