* Port bench: echo, return loss and far-end reflection in both data states
.include cells/txcore.sp
.include cells/sawdex_end.sp
.include benches/line.sp

* data state, 1 with txp high and -1 with txn high
.param state=1

* supplies and references
vdd vdd 0 {vdd}
ibias1 vdd ib1 100u
ibias2 vdd ib2 100u
vclkp ck 0 {vdd}
vclkn ckb 0 0

* serializer levels of the state
vdatap dp 0 {vdd - 0.15 + 0.15 * state}
vdatan dn 0 {vdd - 0.15 - 0.15 * state}

* echo end into a line ended in 100 ohm
rtxp1 dp tx1p 50
rtxn1 dn tx1n 50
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

* silent end fed through the line from 100 ohm at the far end
rtxp2 dp tx2p 50
rtxn2 dn tx2n 50
rck2p ck ck2p 50
rck2n ckb ck2n 50
xend2 vdd 0 ib2 tx2p tx2n pin2p pin2n ck2p ck2n e2p e2n o2p o2n sawdex_end
vmeter2p line2p pin2p 0
vmeter2n line2n pin2n 0
xline2 line2p line2n far2p far2n 0 line
rsource2p far2p s2p 50
rsource2n far2n s2n 50
vsource2p s2p s2c dc 0 ac 0.5
vsource2n s2n s2c dc 0 ac -0.5
csource2c s2c 0 10p

.control
set wr_singlescale
set wr_vecnames

* Run both states on the same two ends, so that a mismatch sample shows one
* draw in both. The draw is kept across alterparam and reset.
foreach state 1 -1
  set name = txp
  if $state < 0
    set name = txn
    alterparam state = $state
    reset
  end

  * driver split at N, which shows the state taken
  op
  let split_mv = 1e3 * (v(xend1.xcore.np) - v(xend1.xcore.nn))
  echo "n_split_{$name}_mv = $&split_mv"
  ac dec 100 10meg 5g

  * echo at the amplifier's two pairs against the launch at the pins
  let launch = v(pin1p) - v(pin1n)
  let echo = (v(xend1.gap) - v(xend1.gbp)) - (v(xend1.gan) - v(xend1.gbn))
  let launch_re = real(launch)
  let launch_im = imag(launch)
  let echo_re = real(echo)
  let echo_im = imag(echo)

  * reflection at the silent end's pins
  let vpins = v(pin2p) - v(pin2n)
  let ipins = (i(vmeter2p) - i(vmeter2n)) / 2
  let reflection = (vpins - 100 * ipins) / (vpins + 100 * ipins)
  let reflection_re = real(reflection)
  let reflection_im = imag(reflection)
  wrdata port_{$name}.dat launch_re launch_im echo_re echo_im reflection_re reflection_im
end
.endc
.end
