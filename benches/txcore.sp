* Transmit core bench: launch of the drawn core into the hybrid and a terminated pin pair
.include cells/transformer.sp

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 100u
xref ib ib 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
rgate ib vbn 5k
cgate vbn 0 2p

* runs of five from the serializer, 20 ps edges through 50 ohm
vdatap dps 0 pulse({vdd-0.3} {vdd} 200p 20p 20p 480p 1n)
vdatan dns 0 pulse({vdd} {vdd-0.3} 200p 20p 20p 480p 1n)
rdatap dps txp 50
rdatan dns txn 50

* core under test with the hybrid's transformers
xcore vdd 0 vbn txp txn xap xbp xan xbn linep bp linen bn txcore
xtp xap linep bp xbp 0 transformer
xtn xan linen bn xbn 0 transformer

* pins terminated in 50 ohm a side to vdd, as the far end's back-termination
rtermp linep vdd 50
rtermn linen vdd 50

.control
save v(linep) v(linen)
tran 1p 4.2n 0 2p

* settled levels at the ends of the runs
let pins = v(linep) - v(linen)
meas tran high1 find pins at=2.65n
meas tran high2 find pins at=3.65n
meas tran low1 find pins at=3.15n
meas tran low2 find pins at=4.15n
let launch_mvppd = 1e3 * ((high1 + high2) / 2 - (low1 + low2) / 2)
echo "launch_mvppd = $&launch_mvppd"
.endc
.end
