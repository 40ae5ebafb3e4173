* Receive amplifier bench

* supplies and bias, the amplifier on its own supply to read its current
vdd vdd 0 {vdd}
vamp vdda 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias

* half-rate clocks, rail to rail with 25 ps edges (10 to 90%) through 50 ohm
* The operating point and the AC runs see the first level of each pulse, even slicer
* tracking and odd slicer holding. The transient sees the running clocks.
vclkp ck 0 pulse({vdd} 0 84.375p 31.25p 31.25p 68.75p 200p)
vclkn ckb 0 pulse(0 {vdd} 84.375p 31.25p 31.25p 68.75p 200p)
rclkp ck clkp 50
rclkn ckb clkn 50

* bridge nodes, 27 ohm sources at vdd - 0.15 V
* AC drives the far-end case, A and B of each wire apart. The transient drives
* the launch case, A+ = B+ and A- = B-, 200 mV a side with 20 ps edges.
vsap sap 0 dc {vdd-0.15} ac 0.25 pwl(0 {vdd-0.15} 200p {vdd-0.15} 220p {vdd+0.05} 600p {vdd+0.05} 620p {vdd-0.35} 1000p {vdd-0.35} 1020p {vdd+0.05} 1400p {vdd+0.05} 1420p {vdd-0.35})
vsbp sbp 0 dc {vdd-0.15} ac -0.25 pwl(0 {vdd-0.15} 200p {vdd-0.15} 220p {vdd+0.05} 600p {vdd+0.05} 620p {vdd-0.35} 1000p {vdd-0.35} 1020p {vdd+0.05} 1400p {vdd+0.05} 1420p {vdd-0.35})
vsan san 0 dc {vdd-0.15} ac -0.25 pwl(0 {vdd-0.15} 200p {vdd-0.15} 220p {vdd-0.35} 600p {vdd-0.35} 620p {vdd+0.05} 1000p {vdd+0.05} 1020p {vdd-0.35} 1400p {vdd-0.35} 1420p {vdd+0.05})
vsbn sbn 0 dc {vdd-0.15} ac 0.25 pwl(0 {vdd-0.15} 200p {vdd-0.15} 220p {vdd-0.35} 600p {vdd-0.35} 620p {vdd+0.05} 1000p {vdd+0.05} 1020p {vdd-0.35} 1400p {vdd-0.35} 1420p {vdd+0.05})
rsap sap ap 27
rsbp sbp bp 27
rsan san an 27
rsbn sbn bn 27

* coupling, with ammeters into the two plus-wire gates
xcouple 0 vcm ap an bp bn gapc gan gbpc gbn coupling
visap gapc gap 0
visbp gbpc gbp 0

* amplifier under test
xamp vdda 0 vbrx gap gbp gan gbn outp outn rx_amp

* both slicers as load, 10 fF estimated on each slicer output
xeven vdd 0 outp outn clkp clkn rxep rxen vbn slicer
xodd vdd 0 outp outn clkn clkp rxop rxon vbn slicer
crxep rxep 0 10f
crxen rxen 0 10f
crxop rxop 0 10f
crxon rxon 0 10f

.control
save v(vdd) v(outp) v(outn) v(gap) v(gbp) v(gan) v(gbn) v(xamp.tail1) v(xamp.tail2) v(vcm) i(vamp) i(visap) i(visbp)

* operating point
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_cm_drop_mv = 1e3 * (v(vdd) - out_cm_v)
let out_offset_mv = 1e3 * (v(outp) - v(outn))
let amp_current_ma = -1e3 * i(vamp)
let tail1_v = v(xamp.tail1)
let tail2_v = v(xamp.tail2)
let gate_cm_v = v(gap)
echo "out_cm_v = $&out_cm_v"
echo "out_cm_drop_mv = $&out_cm_drop_mv"
echo "out_offset_mv = $&out_offset_mv"
echo "amp_current_ma = $&amp_current_ma"
echo "tail1_v = $&tail1_v"
echo "tail2_v = $&tail2_v"
echo "gate_cm_v = $&gate_cm_v"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

* saturation margin, vds - vdsat, of every biased device
* The start-up devices of the bias core are switches and are left out.
let sat_min_mv = 1e3
foreach device xamp.xm1a xamp.xm1b xamp.xm2a xamp.xm2b xamp.xmtail1 xamp.xmtail2 xbias.xbody.xmref xbias.xbody.xmfix xbias.xbody.xmrx xbias.xbody.xmrep xbias.xbody.xm1 xbias.xbody.xm2 xbias.xbody.xm2c
  let margin = 1e3 * @n.{$device}.nsg13_lv_nmos[vsat]
  echo "sat_{$device} = $&margin mV"
  let sat_min_mv = sat_min_mv + (margin - sat_min_mv) * (margin lt sat_min_mv)
end
foreach device xbias.xbody.xm3 xbias.xbody.xm4 xbias.xbody.xmpfix xbias.xbody.xmrxg xbias.xbody.xmrxf xbias.xbody.xmvcg xbias.xbody.xmvcf
  let margin = 1e3 * @n.{$device}.nsg13_lv_pmos[vsat]
  echo "sat_{$device} = $&margin mV"
  let sat_min_mv = sat_min_mv + (margin - sat_min_mv) * (margin lt sat_min_mv)
end
echo "sat_min_mv = $&sat_min_mv"
let tail_ma = 1e3 * @n.xamp.xmtail1.nsg13_lv_nmos[ids]
echo "tail_ma = $&tail_ma"
let core_ua = 1e6 * @n.xbias.xbody.xm1.nsg13_lv_nmos[ids]
echo "core_ua = $&core_ua"

* gain from the difference of the line and balance inputs
ac dec 50 10meg 30g
let vin = (v(gap) - v(gan)) - (v(gbp) - v(gbn))
let vout = v(outp) - v(outn)
let h = mag(vout / vin)
meas ac gain find h at=1e9
meas ac gain_lf find h at=100e6
let h3db = gain_lf / sqrt(2)
meas ac f3db when h=h3db fall=1
let bandwidth_ghz = f3db / 1e9
echo "bandwidth_ghz = $&bandwidth_ghz"

* gate capacitance at 1 GHz, far-end drive
let cap_a = imag(i(visap) / v(gap)) / (2 * pi * frequency)
let cap_b = imag(i(visbp) / v(gbp)) / (2 * pi * frequency)
meas ac gate_cap_a find cap_a at=1e9
meas ac gate_cap_b find cap_b at=1e9
let gate_cap_diff_ff = 1e15 * (gate_cap_a + gate_cap_b) / 2
echo "gate_cap_diff_ff = $&gate_cap_diff_ff"

* gate capacitance at 1 GHz, launch drive with A = B on each wire
alter @vsbp[acmag] = 0.25
alter @vsbn[acmag] = -0.25
ac lin 1 1e9 1e9
let gate_cap_launch_ff = 1e15 * imag(i(visap) / v(gap)) / (2 * pi * 1e9)
echo "gate_cap_launch_ff = $&gate_cap_launch_ff"

* launch-like drive, neither pair may steer
tran 1p 1.8n
let pair1_in = v(gap) - v(gbp)
let pair2_in = v(gbn) - v(gan)
let line_in = v(gap) - v(gan)
let out_diff = v(outp) - v(outn)
let pair1_abs = abs(pair1_in)
let pair2_abs = abs(pair2_in)
let pair_in = pair1_abs + (pair2_abs - pair1_abs) * (pair2_abs gt pair1_abs)
let out_abs = abs(out_diff)
let tail_v = v(xamp.tail1) + (v(xamp.tail2) - v(xamp.tail1)) * (v(xamp.tail2) lt v(xamp.tail1))
meas tran pair_peak max pair_in from=0.3n to=1.8n
meas tran line_peak max line_in from=0.3n to=1.8n
meas tran out_peak max out_abs from=0.3n to=1.8n
meas tran tail_low min tail_v from=0.3n to=1.8n
let launch_pair_in_mv = 1e3 * pair_peak
let launch_line_in_mv = 1e3 * line_peak
let launch_out_mv = 1e3 * out_peak
let launch_tail_low_mv = 1e3 * tail_low
echo "launch_pair_in_mv = $&launch_pair_in_mv"
echo "launch_line_in_mv = $&launch_line_in_mv"
echo "launch_out_mv = $&launch_out_mv"
echo "launch_tail_low_mv = $&launch_tail_low_mv"
.endc
.end
