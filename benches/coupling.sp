* AC coupling bench

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias

* half-rate clocks, rail to rail with 25 ps edges (10 to 90%) through 50 ohm
* The AC runs see the first level of each pulse, even slicer tracking and odd slicer holding.
vclkp ck 0 pulse({vdd} 0 84.375p 31.25p 31.25p 68.75p 200p)
vclkn ckb 0 pulse(0 {vdd} 84.375p 31.25p 31.25p 68.75p 200p)
rclkp ck clkp 50
rclkn ckb clkn 50

* bridge nodes, 27 ohm sources at vdd - 0.15 V, A+ driven and the others quiet
vsap sap 0 dc {vdd-0.15} ac 1
vsbp sbp 0 dc {vdd-0.15} ac 0
vsan san 0 dc {vdd-0.15} ac 0
vsbn sbn 0 dc {vdd-0.15} ac 0
rsap sap ap 27
rsbp sbp bp 27
rsan san an 27
rsbn sbn bn 27

* coupling into the amplifier and both slicers
xcouple 0 vcm ap an bp bn gap gan gbp gbn coupling
xamp vdd 0 vbrx gap gbp gan gbn outp outn rx_amp
xeven vdd 0 outp outn clkp clkn rxep rxen vbn slicer
xodd vdd 0 outp outn clkn clkp rxop rxon vbn slicer
crxep rxep 0 10f
crxen rxen 0 10f
crxop rxop 0 10f
crxon rxon 0 10f

.control
save v(gap) v(gbp) v(gan) v(gbn) v(sap) v(sbp) v(san) v(sbn)

* A+ source alone, whose bias current moves vcm
ac dec 100 100k 10g
let h = mag(v(gap) / v(sap))
meas ac plateau max h
let h3db = plateau / sqrt(2)
meas ac f3db when h=h3db rise=1
meas ac through find h at=1e9
let corner_single_mhz = f3db / 1e6
echo "corner_single_mhz = $&corner_single_mhz"
echo "through_single_1ghz = $&through"
set single = $&corner_single_mhz

* far-end mode, A and B of each wire apart
alter @vsbp[acmag] = -1
alter @vsan[acmag] = -1
alter @vsbn[acmag] = 1
ac dec 100 100k 10g
let h = mag(((v(gap) - v(gan)) - (v(gbp) - v(gbn))) / ((v(sap) - v(san)) - (v(sbp) - v(sbn))))
meas ac plateau max h
let h3db = plateau / sqrt(2)
meas ac f3db when h=h3db rise=1
meas ac through find h at=1e9
let corner_far_mhz = f3db / 1e6
echo "corner_far_mhz = $&corner_far_mhz"
echo "through_far_1ghz = $&through"
set far = $&corner_far_mhz

* launch mode, A = B on each wire, least gate load
alter @vsbp[acmag] = 1
alter @vsbn[acmag] = -1
ac dec 100 100k 10g
let h = mag((v(gap) - v(gan)) / (v(sap) - v(san)))
meas ac plateau max h
let h3db = plateau / sqrt(2)
meas ac f3db when h=h3db rise=1
meas ac through find h at=1e9
let corner_launch_mhz = f3db / 1e6
echo "corner_launch_mhz = $&corner_launch_mhz"
echo "through_launch_1ghz = $&through"

* highest of the three corners
let corner_mhz = $single
let corner_mhz = corner_mhz + ($far - corner_mhz) * ($far gt corner_mhz)
let corner_mhz = corner_mhz + (corner_launch_mhz - corner_mhz) * (corner_launch_mhz gt corner_mhz)
echo "corner_mhz = $&corner_mhz"
.endc
.end
