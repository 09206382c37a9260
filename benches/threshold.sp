* threshold: dominant and recessive thresholds and hysteresis at one bus common mode
XD CANH CANL INH INL VREFP VSS canrx_divider
XB VDD VSS VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW canrx_input_stage
XL OUTH OUTL LA LB DOM DOMB VDD VSS VBP canrx_latch
XO LA LB DOM DOMB RXD VDD VSS canrx_output
VGND VSS 0 0
VSUP VDD 0 {vdd}
VREF VREFP 0 {vdd}

* bus common mode, with the differential split about it
VCM CM 0 {vcm}
EH CANH CM D 0 0.5
EL CANL CM D 0 -0.5

* Differential: a path voltage less 3 V times the state, (DOM - DOMB + VDD) / 2 VDD, so that one sweep follows the
* whole hysteresis curve. A sweep of the differential itself must jump to the other branch where a branch ends, and
* ngspice's restart from zero there failed gmin stepping, source stepping and its transient operating point at tt
* and -2 V. On either branch the state sits at 0 or 1 and the differential follows the path. Between the branch ends
* the path carries the state across while the differential goes back by the hysteresis. Each path voltage has
* exactly one solution while the state moves by more than 1/3 per volt of differential between the branch ends.
* DOM alone will not do: the steering drivers switch DOM and then DOMB, and where DOMB moves with DOM still, a
* path on DOM alone held several solutions and failed to converge at ff_cold and 7 V.
* The path takes 1 mV steps where a branch may end (differential 450 mV to 950 mV) and 20 mV steps between.
* Steps of 2 mV and 5 mV there needed restarts at sf_cold and 7 V.
VSTEP STEP 0 0
BPATH PATH 0 v = pwl(v(step), 0, 0.4, 5, 0.45, 505, 0.95, 630, 3.45, 1130, 3.95, 1135, 4.0)
* The trace starts at the first point's next step, so that the first point is solved without the loop from the
* state back to the differential. With it, gmin and source stepping both failed there on the extracted cells, and ngspice fell
* back to its transient operating point.
BTRACE TRACE 0 v = min(v(step), 1)
VRAMP RAMP 0 dc 0 pwl(0 0 1u 0)
BD D 0 v = v(path) + v(ramp) - 1.5 * v(trace) * (v(dom) - v(domb) + v(vdd)) / v(vdd)

* Gear integration: trapezoidal rings on RXD after each edge, and at tt and -2 V that ringing ended the transient
* with a time step too small at the divider's island diodes. cshunt puts 0.1 fF from every node to ground: without
* it 5 of the 55 bracket transients on the provisional cells still ended that way, at RXD's edges, and with it 3 of
* the 90 mismatch runs on the sized cells did; trtol=1 (7 by default) holds the truncation error tighter, and those
* three then ran through at about 10 % more time. noopiter sends every restart through gmin stepping, so that each
* one shows in the log.
.option klu rshunt=1e12 cshunt=1e-16 itl2=100 noopiter method=gear trtol=1

.control
save v(d) v(dom) v(domb) v(rxd) v(vdd)
echo "point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch"
dc VSTEP 0 1135 1
let vid = 1000 * v(d)
let rxd = v(rxd)
let half = v(vdd)[0] / 2
let n = length(vid)

* largest move of the state between neighbouring points: a jump to another part of the curve moves it by far
* more than the 0.7 % of a 20 mV step of the path
let state = (v(dom) - v(domb) + v(vdd)) / (2 * v(vdd))
let curve_jump = vecmax(abs(state[1, n - 1] - state[0, n - 2]))

* find the branch ends: the last point before vid first falls 3 mV below its running maximum, and the last
* point before it then rises 3 mV above its running minimum
let top = -1
let bottom = -1
let best = 0
let k = 0
while k < n
  if top < 0
    if vid[k] > vid[best]
      let best = k
    end
    if vid[k] < vid[best] - 3
      let top = best
      let best = k
    end
  else
    if vid[k] < vid[best]
      let best = k
    end
    if vid[k] > vid[best] + 3
      let bottom = best
      break
    end
  end
  let k = k + 1
end

* the points that an upward sweep visits after RXD falls, and a downward one after it rises
let dom_mv = 0
let rec_mv = 0
let rise_end = -1
let fall_start = -1
if top >= 0 & bottom >= 0
  let dom_mv = vid[top]
  let rec_mv = vid[bottom]
  let k = 0
  while k <= top
    if vid[k] <= rec_mv
      let rise_end = k
    end
    let k = k + 1
  end
  let k = n - 1
  while k >= bottom
    if vid[k] >= dom_mv
      let fall_start = k
    end
    let k = k - 1
  end
end
print top bottom dom_mv rec_mv

* RXD high on the recessive branch up to its end, low on the dominant branch, and at its rail past each threshold
let curve_ok = 0
if rise_end >= 0 & fall_start >= 0
  let high_min = vecmin(rxd[0, top])
  let low_max = vecmax(rxd[bottom, n - 1])
  let rise_rail = vecmin(rxd[0, rise_end])
  let fall_rail = vecmax(rxd[fall_start, n - 1])
  print high_min low_max rise_rail fall_rail curve_jump
  if high_min > half & low_max < half & rise_rail >= 1.8 * half & fall_rail <= 0.2 * half & curve_jump < 0.1
    let curve_ok = 1
  end
end
print curve_ok
set dom_mv = "$&dom_mv"
set rec_mv = "$&rec_mv"
set half = "$&half"

* Brackets, one transient from the recessive state at 400 mV: 0.5 us held 10 mV short of the dominant threshold,
* where RXD must stay high, then 0.5 us held 10 mV past it, where it must fall, and the same about the recessive
* threshold. The ramp source adds to the path's first point, where the curve's trace is off.
if curve_ok > 0
  let dom_far = (dom_mv - 440) / 1000
  let dom_short = (dom_mv - 410) / 1000
  let dom_past = (dom_mv - 390) / 1000
  let rec_far = (rec_mv - 360) / 1000
  let rec_short = (rec_mv - 390) / 1000
  let rec_past = (rec_mv - 410) / 1000
  alter @vramp[pwl] = [ 0 0 200n $&dom_far 400n $&dom_short 900n $&dom_short 1.1u $&dom_past 1.6u $&dom_past 1.7u $&rec_far 1.9u $&rec_short 2.4u $&rec_short 2.6u $&rec_past 3.1u $&rec_past ]

  * At most 2 ns a step: with 10 ns and 20 ns the step that met the latch's first move failed to converge at
  * ff_cold and sf_cold, and ngspice stopped the transient.
  echo "point: brackets, 10 mV either side of $dom_mv mV and $rec_mv mV"
  tran 2n 3.1u 0 2n
  let rxd = v(rxd)
  let half = $half

  * dominant: high until the ramp past the threshold, low within the hold past it and on through the hold
  * short of the recessive threshold
  let early = time le 0.9e-6
  let dom_short_ok = vecmin(rxd + 10 * (1 - early)) gt half
  let falls = (time gt 0.9e-6) * (rxd lt half)
  let dom_fall_s = vecmin(time + (1 - falls))
  let after_fall = (time ge dom_fall_s) * (time le 2.4e-6)
  let dom_past_ok = (dom_fall_s le 1.6e-6) * (vecmax(rxd * after_fall) lt half)

  * recessive: high within the hold past the threshold and until the end
  let rises = (time gt 2.4e-6) * (rxd gt half)
  let rec_rise_s = vecmin(time + (1 - rises))
  let after_rise = time ge rec_rise_s
  let rec_past_ok = (rec_rise_s le 3.1e-6) * (vecmin(rxd + 10 * (1 - after_rise)) gt half)

  * edges after the ramp crosses each threshold, 1 s where RXD never crossed
  let dom_fall_ns = 1e9 * (dom_fall_s - 1e-6)
  let rec_rise_ns = 1e9 * (rec_rise_s - 2.5e-6)
  print dom_short_ok dom_past_ok rec_past_ok dom_fall_ns rec_rise_ns

  * a threshold that its brackets do not confirm reads 0 mV, and the hysteresis with it
  let vth_dom_mv = $dom_mv * dom_short_ok * dom_past_ok
  let vth_rec_mv = $rec_mv * dom_past_ok * rec_past_ok
else
  let vth_dom_mv = 0
  let vth_rec_mv = 0
end
let hyst_mv = 0
if vth_dom_mv > 0 & vth_rec_mv > 0
  let hyst_mv = vth_dom_mv - vth_rec_mv
end
print vth_dom_mv vth_rec_mv hyst_mv
.endc
.end
