* Transmit bench: launch into a terminated line
.include cells/txcore.sp
.include cells/sawdex_end.sp
.include benches/line.sp

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 100u

* half-rate slicer clocks, rail to rail with 25 ps edges (10 to 90%) through 50 ohm
vclkp ck 0 pulse(0 {vdd} 0 31.25p 31.25p 68.75p 200p)
vclkn ckb 0 pulse({vdd} 0 0 31.25p 31.25p 68.75p 200p)
rclkp ck clkp 50
rclkn ckb clkn 50

* runs of five from the serializer, 20 ps edges through 50 ohm
vdatap dps 0 pulse({vdd-0.3} {vdd} 200p 20p 20p 480p 1n)
vdatan dns 0 pulse({vdd} {vdd-0.3} 200p 20p 20p 480p 1n)
rdatap dps txp 50
rdatan dns txn 50

* one end into the line, far end in 100 ohm
xend vdd 0 ib txp txn linep linen clkp clkn rxep rxen rxop rxon sawdex_end
xline linep linen farp farn 0 line
rfarp farp farc 50
rfarn farn farc 50
cfarc farc 0 10p

* slicer outputs into the next stage's estimated load
crxep rxep 0 10f
crxen rxen 0 10f
crxop rxop 0 10f
crxon rxon 0 10f

.control
save v(linep) v(linen) v(xend.gap) v(xend.gbp) v(xend.gan) v(xend.gbn) v(xend.outp) v(xend.outn) i(vdd)
tran 1p 4.2n 0 2p

* settled levels at the ends of the runs
let pins = v(linep) - v(linen)
meas tran high1 find pins at=2.65n
meas tran high2 find pins at=3.65n
meas tran low1 find pins at=3.15n
meas tran low2 find pins at=4.15n
let launch_mvppd = 1e3 * ((high1 + high2) / 2 - (low1 + low2) / 2)
echo "launch_mvppd = $&launch_mvppd"

* launch at each receive pair's own input, which must stay far inside its linear range
let pair_line = abs(v(xend.gap) - v(xend.gbp))
let pair_balance = abs(v(xend.gbn) - v(xend.gan))
let rx_out = abs(v(xend.outp) - v(xend.outn))
meas tran pair_line_peak max pair_line from=2.2n to=4.2n
meas tran pair_balance_peak max pair_balance from=2.2n to=4.2n
meas tran rx_out_peak max rx_out from=2.2n to=4.2n
let pair_launch_mv = 1e3 * max(pair_line_peak, pair_balance_peak)
let rx_out_launch_mv = 1e3 * rx_out_peak
echo "pair_launch_mv = $&pair_launch_mv"
echo "rx_out_launch_mv = $&rx_out_launch_mv"

* supply current of the end over the pattern
meas tran supply avg i(vdd) from=2.2n to=4.2n
let end_current_ma = -1e3 * supply
echo "end_current_ma = $&end_current_ma"
.endc
.end
