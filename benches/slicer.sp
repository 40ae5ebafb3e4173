* Slicer testbench

* supplies and bias, the slicer on its own supply to read its tail current
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias

* half-rate clock, 25 ps edges through 50 ohm, clkp falls at 100 ps and every 200 ps after
vclkp ckps 0 pulse({vdd} {vdd-0.6} 87.5p 25p 25p 75p 200p)
vclkn ckns 0 pulse({vdd-0.6} {vdd} 87.5p 25p 25p 75p 200p)
rclkp ckps clkp 50
rclkn ckns clkn 50

* inputs at the amplifier's common mode through its 200 ohm loads
* voffp and voffn carry the searched offset, vstepp and vstepn the data of the timing run.
vcm cm 0 {vdd-0.4}
voffp pa cm dc 0
vstepp pb pa pwl(0 0 1n 0)
voffn cm na dc 0
vstepn na nb pwl(0 0 1n 0)
rinp pb inp 200
rinn nb inn 200

* latch under test, loaded by the CML-to-CMOS converter
xdut vdds 0 inp inn clkp clkn outp outn vbn slicer
cloadp outp 0 10f
cloadn outn 0 10f

.control
save v(outp) v(outn) v(clkp) v(clkn) i(vsl)

* bisect the offset over +-60 mV in 12 steps
* Each step starts from a fresh operating point in the tracking phase and reads the
* latch at the end of the third hold, so no earlier decision biases the result.
let lower = -60m
let upper = 60m
let step = 0
while step < 12
  let middle = (lower + upper) / 2
  let half = middle / 2
  alter voffp dc = $&half
  alter voffn dc = $&half
  tran 0.5p 600p
  let out = v(outp) - v(outn)
  meas tran held find out at=590p
  set decided = $&held
  destroy all
  if $decided > 0
    let upper = middle
  else
    let lower = middle
  end
  echo "search step $&step: input $&middle V, output $decided V"
  let step = step + 1
end
let offset = (lower + upper) / 2

* print the signed offset, because the row takes its sigma and |offset| would read 40% low
let offset_mv = 1e3 * offset
echo "offset_mv = $&offset_mv"

* drive 50 mV for two cycles, then toggle +-20 mV about the offset every cycle
* The toggle is the smallest eye that the lane must resolve, and each decision follows
* a full-swing decision of the other sign.
let half = offset / 2
alter voffp dc = $&half
alter voffn dc = $&half
alter @vstepp[pwl] = [ 0 25m 330p 25m 350p -10m 530p -10m 550p 10m 730p 10m 750p -10m 930p -10m 950p 10m ]
alter @vstepn[pwl] = [ 0 25m 330p 25m 350p -10m 530p -10m 550p 10m 730p 10m 750p -10m 930p -10m 950p 10m ]
tran 0.5p 1200p
linearize

* take the held swing at the end of the second hold
let clock = v(clkp) - v(clkn)
let out = v(outp) - v(outn)
meas tran held find out at=390p
let swing_mv = 1e3 * held
echo "swing_mv = $&swing_mv"

* time each decision from the clock crossing to half the held swing
* A decision that never gets there leaves its crossing past the end of the run,
* and then no decision time is printed.
let rise = held / 2
let fall = -rise
let late = 1
let edge1 = vecmin(time + late * ((time lt 490p) + (clock gt 0)))
let edge2 = vecmin(time + late * ((time lt 690p) + (clock gt 0)))
let edge3 = vecmin(time + late * ((time lt 890p) + (clock gt 0)))
let edge4 = vecmin(time + late * ((time lt 1090p) + (clock gt 0)))
let cross1 = vecmin(time + late * ((time lt edge1) + (out gt fall)))
let cross2 = vecmin(time + late * ((time lt edge2) + (out lt rise)))
let cross3 = vecmin(time + late * ((time lt edge3) + (out gt fall)))
let cross4 = vecmin(time + late * ((time lt edge4) + (out lt rise)))
let delays = vector(4)
let delays[0] = 1e12 * (cross1 - edge1)
let delays[1] = 1e12 * (cross2 - edge2)
let delays[2] = 1e12 * (cross3 - edge3)
let delays[3] = 1e12 * (cross4 - edge4)
let decision_ps = vecmax(delays)
if decision_ps < 200
  echo "decision_ps = $&decision_ps"
else
  echo "decision: a toggle of 20 mV was not resolved within the hold"
end

* read the tail current from the slicer supply in each phase
meas tran track_avg avg i(vsl) from=1020p to=1090p
meas tran hold_avg avg i(vsl) from=1120p to=1190p
meas tran cycle_avg avg i(vsl) from=1000p to=1200p
let tail_track_ma = -1e3 * track_avg
let tail_hold_ma = -1e3 * hold_avg
let supply_ma = -1e3 * cycle_avg
echo "tail_track_ma = $&tail_track_ma"
echo "tail_hold_ma = $&tail_hold_ma"
echo "supply_ma = $&supply_ma"
.endc
.end
