* crossing: RXD edges on slow crossings of both thresholds at one bus common mode
XD CANH CANL INH INL VREFP VSS canrx_divider
XB VDD VSS VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW canrx_input_stage
XL OUTH OUTL LA LB DOM DOMB VDD VSS VBP canrx_latch
XO LA LB DOM DOMB RXD VDD VSS canrx_output
VGND VSS 0 0
VSUP VDD 0 {vdd}
VREF VREFP VDD 0
CRXD RXD VSS 15p

* Bus pins through 50 ohm, the differential split evenly about the common mode. Behavioural sources drive them:
* with a VCVS from D in their place a transient step on the extracted cells took about ten times as long.
BH PH 0 v = {vcm} + 0.5 * v(d)
BL PL 0 v = {vcm} - 0.5 * v(d)
RH PH CANH 50
RL PL CANL 50

* Differential: for the DC curve a path voltage less 3 V times the state, (DOM - DOMB + VDD) / 2 VDD, as in
* benches/threshold.sp, so that one sweep follows the whole hysteresis curve. During the transient the path sits
* at its first point (400 mV) with the trace off, and the ramp source adds the crossings to it.
VSTEP STEP 0 0
BPATH PATH 0 v = pwl(v(step), 0, 0.4, 5, 0.45, 505, 0.95, 630, 3.45, 1130, 3.95, 1135, 4.0)
BTRACE TRACE 0 v = min(v(step), 1)
VRAMP RAMP 0 dc 0 pwl(0 0 1u 0)
BD D 0 v = v(path) + v(ramp) - 1.5 * v(trace) * (v(dom) - v(domb) + v(vdd)) / v(vdd)

.option klu rshunt=1e12 itl2=100 noopiter

.control
save v(d) v(dom) v(domb) v(rxd) v(vdd)
echo "point: hysteresis curve, differential 400 mV to 1000 mV and back on either branch"
dc VSTEP 0 1135 1
let vid = 1000 * v(d)
let n = length(vid)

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
let dom_mv = 0
let rec_mv = 0
if top >= 0 & bottom >= 0
  let dom_mv = vid[top]
  let rec_mv = vid[bottom]
end
print dom_mv rec_mv

* Crossings at 10, 3 and 1 mV/us, each way: 0.3 us to 2 mV short of the branch end, the slow ramp to 2 mV past
* it, and a 0.1 us hold there. The ramp source's table is built here, time and level in turn, and each crossing's
* times are echoed for the post script, which counts RXD's edges from the start of its approach to the next one.
if dom_mv > 0 & rec_mv > 0
  let window = 2
  let approach = 0.3e-6
  let hold = 0.1e-6
  let rates = vector(3)
  let rates[0] = 10
  let rates[1] = 3
  let rates[2] = 1
  let table = vector(38)
  let table[0] = 0
  let table[1] = 0
  let now = 0
  let j = 2
  let k = 0
  while k < 3
    let rate = rates[k]
    let slow = 2e-6 * window / rate
    let edge = 0
    while edge < 2
      if edge = 0
        let threshold = dom_mv
        let sense = 1
      else
        let threshold = rec_mv
        let sense = -1
      end
      let begin = now
      let ramp = now + approach
      let ramp_end = ramp + slow
      let now = ramp_end + hold
      let table[j] = ramp
      let table[j + 1] = (threshold - sense * window) / 1000 - 0.4
      let table[j + 2] = ramp_end
      let table[j + 3] = (threshold + sense * window) / 1000 - 0.4
      let table[j + 4] = now
      let table[j + 5] = table[j + 3]
      let j = j + 6
      if edge = 0
        echo "crossing: dominant $&rate mV/us, threshold $&threshold mV, from $&begin s, slow $&ramp s to $&ramp_end s, until $&now s"
      else
        echo "crossing: recessive $&rate mV/us, threshold $&threshold mV, from $&begin s, slow $&ramp s to $&ramp_end s, until $&now s"
      end
      let edge = edge + 1
    end
    let k = k + 1
  end
  alter @vramp[pwl] = table

  * At most 1 ns a step, with ngspice's default trapezoidal integration.
  echo "point: crossings, 2 mV either side of $&dom_mv mV and $&rec_mv mV at 10, 3 and 1 mV/us"
  tran 0.5n $&now 0 1n
  set wr_singlescale
  set wr_vecnames
  wrdata crossing.dat v(d) v(rxd) v(dom) v(domb) v(vdd)
end
.endc
.end
