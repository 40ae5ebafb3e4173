* Slicer testbench

* supplies and bias, the slicer on its own supply to read its current
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vcm bias

* half-rate clock, 25 ps edges through 50 ohm, clkp falls at 100 ps and every 200 ps after
vclkp ckps 0 pulse({vdd} {vdd-0.6} 87.5p 25p 25p 75p 200p)
vclkn ckns 0 pulse({vdd-0.6} {vdd} 87.5p 25p 25p 75p 200p)
rclkp ckps clkp 50
rclkn ckns clkn 50

* inputs at the amplifier's common mode through its 200 ohm loads
* voffp and voffn carry the searched DC offset, vstepp and vstepn the data for the timing run.
vcm cm 0 {vdd-0.4}
voffp pa cm dc 0
vstepp pb pa pulse(0 0 140p 20p 20p 180p 400p)
voffn cm na dc 0
vstepn na nb pulse(0 0 140p 20p 20p 180p 400p)
rinp pb inp 200
rinn nb inn 200

* latch under test, loaded by the CML-to-CMOS converter
xdut vdds 0 inp inn clkp clkn outp outn vbn slicer
cloadp outp 0 10f
cloadn outn 0 10f

.control
save v(outp) v(outn) v(clkp) v(clkn) v(xdut.tail) i(vsl)

* bisect the offset over +-60 mV in 12 steps
* Each step starts from a fresh operating point in the track phase and reads the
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
  echo "step $&step: $&middle V gives $decided V"
  let step = step + 1
end
let offset = (lower + upper) / 2

* report the signed offset, whose sigma over the samples is the row
let offset_mv = 1e3 * offset
echo "offset_mv = $&offset_mv"

* toggle the input +-10 mV about the offset each cycle
let half = offset / 2
alter voffp dc = $&half
alter voffn dc = $&half
alter @vstepp[pulse] = [ 5m -5m 140p 20p 20p 180p 400p ]
alter @vstepn[pulse] = [ 5m -5m 140p 20p 20p 180p 400p ]
tran 0.5p 1000p

* find the hold edges at 700 ps and 900 ps from the clock at the pins
let clock = v(clkp) - v(clkn)
let out = v(outp) - v(outn)
meas tran edge_fall when clock=0 fall=4
meas tran edge_rise when clock=0 fall=5

* take the held swing at the end of each hold
meas tran held_low find out at=790p
meas tran held_high find out at=990p
let half_low = held_low / 2
let half_high = held_high / 2

* time each decision to half its held swing
meas tran cross_low when out=half_low fall=1 td=edge_fall
meas tran cross_high when out=half_high rise=1 td=edge_rise
let decision_low = cross_low - edge_fall
let decision_high = cross_high - edge_rise
let decision_ps = 1e12 * (decision_low + (decision_high - decision_low) * (decision_high gt decision_low))
let swing_mv = 1e3 * (abs(held_low) + (abs(held_high) - abs(held_low)) * (abs(held_high) lt abs(held_low)))
echo "decision_ps = $&decision_ps"
echo "swing_mv = $&swing_mv"

* read the tail current from the slicer supply over the last cycle
meas tran supply_avg avg i(vsl) from=800p to=1000p
let supply_ma = -1e3 * supply_avg
echo "supply_ma = $&supply_ma"

* check the tail node headroom at the end of a track phase
meas tran tail_track_v find v(xdut.tail) at=890p
echo "tail_track_v = $&tail_track_v"
.endc
.end
