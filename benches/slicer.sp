* Slicer testbench

* supplies and bias, the slicer on its own supply to read its current
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias
.csparam supply={vdd}

* half-rate clock, rail to rail with 25 ps edges (10 to 90%) through 50 ohm
* clkp falls at 100 ps and every 200 ps after, so the latch under test holds from
* 100 ps to 200 ps of each period.
vclkp ckps 0 pulse({vdd} 0 84.375p 31.25p 31.25p 68.75p 200p)
vclkn ckns 0 pulse(0 {vdd} 84.375p 31.25p 31.25p 68.75p 200p)
rclkp ckps clkp 50
rclkn ckns clkn 50

* receive amplifier at its operating point, whose output sets the input common mode
xamp vdd 0 vbrx vcm vcm vcm vcm ampp ampn rx_amp

* inputs from the receive amplifier, 210 ohm loads and about 40 fF of its own a side
* voffp and voffn carry the searched offset, vstepp and vstepn the data of the timing runs.
vcm cm 0 {vdd-0.4}
voffp pa cm dc 0
vstepp pb pa dc 0 ac 0.5 pwl(0 0 1n 0)
voffn cm na dc 0
vstepn na nb dc 0 ac 0.5 pwl(0 0 1n 0)
rinp pb inp 210
rinn nb inn 210
campp inp 0 40f
campn inn 0 40f

* latch under test, loaded by the CML-to-CMOS converter
* vsense carries the input current of this latch alone for the capacitance read.
vsense inp inpd 0
xdut vdds 0 inpd inn clkp clkn outp outn vbn slicer
cloadp outp 0 10f
cloadn outn 0 10f

* odd latch on the other phase, as in the lane end
vsenseodd inp inpo 0
xodd vdd 0 inpo inn clkn clkp oddp oddn vbn slicer
coddp oddp 0 10f
coddn oddn 0 10f

.control
save v(ampp) v(ampn) v(outp) v(outn) v(clkp) v(clkn) i(vsl) v(inp) v(inn) v(pb) v(nb) v(inpd) i(vsense) v(inpo) i(vsenseodd)

* take the input common mode from the receive amplifier's output at this corner
op
let amp_cm = (v(ampp) + v(ampn)) / 2
let amp_drop = supply - amp_cm
let amp_drop_mv = 1e3 * amp_drop
echo "amp_drop_mv = $&amp_drop_mv"
set amp_cm = "$&amp_cm"
set amp_drop = "$&amp_drop"
alter vcm dc = $amp_cm
destroy all

* bisect the offset over +-60 mV in 12 steps, at the middle common mode
* Each step starts from a fresh operating point in the tracking phase and reads the
* latch late in the third hold, so no earlier decision biases the result.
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
  meas tran held find out at=580p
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
let half = offset / 2
alter voffp dc = $&half
alter voffn dc = $&half

* hold for 1 ns after 50 mV and read the settled swing, and the swing 90 ps into the hold
alter @vclkp[pulse] = [ $&supply 0 84.375p 31.25p 31.25p 1068.75p 2000p ]
alter @vclkn[pulse] = [ 0 $&supply 84.375p 31.25p 31.25p 1068.75p 2000p ]
alter @vstepp[pwl] = [ 0 25m 1n 25m ]
alter @vstepn[pwl] = [ 0 25m 1n 25m ]
tran 0.5p 1100p
let out = v(outp) - v(outn)
meas tran settled find out at=1090p
meas tran early find out at=190p
set held = $&settled
let swing_mv = 1e3 * settled
let swing_90ps_mv = 1e3 * early
echo "swing_mv = $&swing_mv"
echo "swing_90ps_mv = $&swing_90ps_mv"
destroy all
alter @vclkp[pulse] = [ $&supply 0 84.375p 31.25p 31.25p 68.75p 200p ]
alter @vclkn[pulse] = [ 0 $&supply 84.375p 31.25p 31.25p 68.75p 200p ]

* drive 50 mV for two cycles, then toggle +-20 mV about the offset every cycle
* The toggle is the smallest eye that the lane must resolve, and each decision follows
* a full-swing decision of the other sign. It runs at the receive amplifier's output
* common mode and 40 mV to either side, three sigma of its spread over mismatch.
alter @vstepp[pwl] = [ 0 25m 330p 25m 350p -10m 530p -10m 550p 10m 730p 10m 750p -10m 930p -10m 950p 10m ]
alter @vstepn[pwl] = [ 0 25m 330p 25m 350p -10m 530p -10m 550p 10m 730p 10m 750p -10m 930p -10m 950p 10m ]
let worst = 0
let kick_worst = 0
let input_ff = 0
let input_hold_ff = 0
let case = 0
while case < 3
  let drop = $amp_drop + 0.04 - 0.04 * case
  let drop_mv = 1e3 * drop
  let level = supply - drop
  alter vcm dc = $&level
  tran 0.5p 1200p
  linearize

  * time each decision from the clock crossing to half the settled swing
  * A decision that never gets there leaves its crossing past the end of the run.
  let clock = v(clkp) - v(clkn)
  let out = v(outp) - v(outn)
  let rise = $held / 2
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
  let slowest = vecmax(delays)
  set slowest = $&slowest

  * read the kickback at the input from 70 ps after each data edge, when the source has settled
  * These windows hold a full reversal of the odd latch and the start of each hold here.
  let steady = (time gt 420p) * (time lt 530p) + (time gt 620p) * (time lt 730p)
  let steady = steady + (time gt 820p) * (time lt 930p) + (time gt 1020p)
  let kick = abs((v(inp) - v(inn)) - (v(pb) - v(nb))) * steady
  let kick_mv = 1e3 * vecmax(kick)
  set kick_mv = $&kick_mv

  * read the supply current in each phase at the middle common mode
  meas tran track_avg avg i(vsl) from=1020p to=1090p
  meas tran hold_avg avg i(vsl) from=1120p to=1190p
  meas tran cycle_avg avg i(vsl) from=1000p to=1200p
  set track_avg = $&track_avg
  set hold_avg = $&hold_avg
  set cycle_avg = $&cycle_avg
  destroy all

  * read the input capacitance a side at 5 GHz, this latch tracking and the odd one holding
  ac lin 1 5g 5g
  let tracking = 1e15 * imag(i(vsense) / v(inpd)) / (2 * pi * 5e9)
  let holding = 1e15 * imag(i(vsenseodd) / v(inpo)) / (2 * pi * 5e9)
  set tracking = $&tracking
  set holding = $&holding
  destroy all

  * keep the worst case
  if $slowest < 200
    echo "common mode vdd - $&drop_mv mV: decision in $slowest ps"
  else
    echo "common mode vdd - $&drop_mv mV: a toggle of 20 mV was not resolved within the hold"
  end
  echo "common mode vdd - $&drop_mv mV: input $tracking fF tracking, $holding fF holding, kickback $kick_mv mV"
  if $slowest > worst
    let worst = $slowest
  end
  if $kick_mv > kick_worst
    let kick_worst = $kick_mv
  end
  if $tracking > input_ff
    let input_ff = $tracking
  end
  if $holding > input_hold_ff
    let input_hold_ff = $holding
  end
  if case = 1
    let supply_track_ma = -1e3 * $track_avg
    let supply_hold_ma = -1e3 * $hold_avg
    let supply_ma = -1e3 * $cycle_avg
  end
  let case = case + 1
end

* read the small-signal delay from the latch input to its output while tracking, at the middle common mode
* A large step, such as a bit after a long run, is taken earlier than this before the clock crossing.
alter vcm dc = $amp_cm
ac lin 3 2.4g 2.6g
let angle = phase((v(outp) - v(outn)) / (v(inp) - v(inn)))
let track_delay_ps = -1e12 * (angle[2] - angle[0]) / (2 * pi * 0.2e9)
set track_delay_ps = $&track_delay_ps
destroy all

* print the worst case over the common-mode range
let decision_ps = worst
if decision_ps < 200
  echo "decision_ps = $&decision_ps"
else
  echo "decision: a toggle of 20 mV was not resolved within the hold"
end
echo "input_ff = $&input_ff"
echo "kickback_mv = $&kick_worst"
echo "track_delay_ps = $track_delay_ps"
echo "input_hold_ff = $&input_hold_ff"
echo "supply_track_ma = $&supply_track_ma"
echo "supply_hold_ma = $&supply_hold_ma"
echo "supply_ma = $&supply_ma"
.endc
.end
