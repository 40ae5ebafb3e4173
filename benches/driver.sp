* Transmit driver bench: operating points and output resistance
.include cells/tx_driver.sp
.include cells/hybrid_rc.sp
.include benches/line.sp

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias

* serializer levels through 50 ohm, txp high first
vdatap dps 0 {vdd}
vdatan dns 0 {vdd-0.3}
rdatap dps txp 50
rdatan dns txn 50

* driver, with meters between its outputs and the ratio arms
xdriver vdd 0 txp txn np nn vbn tx_driver
vmeterp np npa 0
vmetern nn nna 0
xarms vdd 0 npa nna xap xbp xan xbn linep bp linen bn hybrid_rc

* hybrid transformers, pin ESD, pad and wiring as in the lane end
xtp xap linep bp xbp 0 transformer
xtn xan linen bn xbn 0 transformer
xesdvddp vdd linep 0 diodevdd_2kv
xesdvssp vdd linep 0 diodevss_2kv
xesdvddn vdd linen 0 diodevdd_2kv
xesdvssn vdd linen 0 diodevss_2kv
cpadp linep 0 80f
cpadn linen 0 80f
cwireap linep 0 15f
cwirean linen 0 15f
cwirebp bp 0 15f
cwirebn bn 0 15f

* line, far end in 100 ohm
xline linep linen farp farn 0 line
rfarp farp farc 50
rfarn farn farc 50
cfarc farc 0 10p

* test currents into the driver outputs, used by the ac runs alone
itestp 0 np dc 0 ac 0
itestn 0 nn dc 0 ac 0

.control
* read the operating point with txp high, xmoutp on and nn low
op
let data_low = v(vdd) - 0.3
let data_high = v(vdd)
set data_low = "$&data_low"
set data_high = "$&data_high"
let tail_ma = 1e3 * @n.xdriver.xmouttail.nsg13_lv_nmos[ids]
let predriver_ma = 1e3 * @n.xdriver.xmpretail.nsg13_lv_nmos[ids]
let on_ma = @n.xdriver.xmoutp.nsg13_lv_nmos[ids]
let off_ma = @n.xdriver.xmoutn.nsg13_lv_nmos[ids]
let off_share = 100 * off_ma / (on_ma + off_ma)
let on_sat = 1e3 * (@n.xdriver.xmoutp.nsg13_lv_nmos[vds] - @n.xdriver.xmoutp.nsg13_lv_nmos[vdss])
let on_ro = 1 / @n.xdriver.xmoutp.nsg13_lv_nmos[gds]
let headroom = 1e3 * (@n.xdriver.xmouttail.nsg13_lv_nmos[vds] - @n.xdriver.xmouttail.nsg13_lv_nmos[vdss])
let swing = 1e3 * (v(xdriver.pp) - v(xdriver.pn))
echo "tail_ma = $&tail_ma"
echo "predriver_ma = $&predriver_ma"
set off_share = "$&off_share"
set on_sat = "$&on_sat"
set on_ro = "$&on_ro"
set headroom = "$&headroom"
set swing = "$&swing"

* measure each output's resistance at 10 MHz, less the current into the arms
alter @itestp[acmag] = 1
ac lin 1 10meg 10meg
let rout = real(v(np) / (1 - i(vmeterp)))
set rout_np_off = "$&rout"
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 10meg 10meg
let rout = real(v(nn) / (1 - i(vmetern)))
set rout_nn_on = "$&rout"
alter @itestn[acmag] = 0

* swap the data for txn high, xmoutn on and np low
alter vdatap dc = $data_low
alter vdatan dc = $data_high
op
let on_ma = @n.xdriver.xmoutn.nsg13_lv_nmos[ids]
let off_ma = @n.xdriver.xmoutp.nsg13_lv_nmos[ids]
let off_share_pct = max(100 * off_ma / (on_ma + off_ma), $off_share)
let on_sat_mv = min(1e3 * (@n.xdriver.xmoutn.nsg13_lv_nmos[vds] - @n.xdriver.xmoutn.nsg13_lv_nmos[vdss]), $on_sat)
let on_ro_ohm = min(1 / @n.xdriver.xmoutn.nsg13_lv_nmos[gds], $on_ro)
let tail_headroom_mv = min(1e3 * (@n.xdriver.xmouttail.nsg13_lv_nmos[vds] - @n.xdriver.xmouttail.nsg13_lv_nmos[vdss]), $headroom)
let predriver_swing_mv = min(1e3 * (v(xdriver.pn) - v(xdriver.pp)), $swing)
echo "off_share_pct = $&off_share_pct"
echo "on_sat_mv = $&on_sat_mv"
echo "on_ro_ohm = $&on_ro_ohm"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "predriver_swing_mv = $&predriver_swing_mv"

alter @itestp[acmag] = 1
ac lin 1 10meg 10meg
let rout = real(v(np) / (1 - i(vmeterp)))
set rout_np_on = "$&rout"
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 1 10meg 10meg
let rout = real(v(nn) / (1 - i(vmetern)))
set rout_nn_off = "$&rout"

* compare each output's resistance between the two data states
let step_p = 100 * abs($rout_np_on - $rout_np_off) / $rout_np_off
let step_n = 100 * abs($rout_nn_on - $rout_nn_off) / $rout_nn_off
let rout_step_pct = max(step_p, step_n)
echo "rout_np_on_ohm = $rout_np_on"
echo "rout_np_off_ohm = $rout_np_off"
echo "rout_nn_on_ohm = $rout_nn_on"
echo "rout_nn_off_ohm = $rout_nn_off"
echo "rout_step_pct = $&rout_step_pct"
.endc
.end
