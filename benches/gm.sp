* gm: input stage transconductance over the bus common mode
XDIV CANH CANL INH INL VREFP VSS canrx_divider
XBIAS VDD VSS VBN VBP VCN VCP VSW canrx_bias
XSTAGE INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW canrx_input_stage
VGND VSS 0 0
VSUP VDD 0 {vdd}
VREF VREFP 0 {vdd}

* bus common mode, with the differential split about it
VCM CM 0 7
EH CANH CM D 0 0.5
EL CANL CM D 0 -0.5

* bus differential that holds INH at VTAP above INL
* The islands move the balance of the taps with the common mode by tens of mV, so a fixed bus differential
* would leave some points off balance. This loop finds each point's own balance.
VTAP TAP INL 0
ED D 0 TAP INH 1e6

* outputs held at half the supply
VOH OUTH 0 {vdd/2}
VOL OUTL 0 {vdd/2}

* KLU: the extracted divider's operating points take far longer in ngspice's default solver
* rshunt: 1 Tohm from every node to ground, at most 10 pA from any node. Without it Newton fails at a dozen
* steps of the sweep on the extracted netlists, ngspice solves each of them from zero again, and at ff_cold and
* sf_cold one of those ends in its transient fallback. Where both run through, gm moves by under 0.01 %.
.option klu rshunt=1e12

.control
* Sweep the common mode from 7 V down to -2 V in steps of 0.1 V, with the taps 0.5 mV either side of
* balance at each step. Only the first point is solved from zero, and it converges at every corner. An op or
* ac at each point would solve it from zero, which at sf_cold and -2 V ends in ngspice's transient fallback.
echo "point: taps 0.5 mV either side of balance, bus common mode 7 V to -2 V"
dc VTAP -0.5m 0.5m 1m VCM 7 -2 -0.1
let tap = v(inh) - v(inl)
let out = i(vol) - i(voh)
let common = v(cm)
let bus = v(d)

* gm and balance at the specification's 11 points, every ninth step
let gm = vector(11)
let missed = 0
let points = length(tap)
if points <> 182
  echo "the sweep has $&points points, 182 expected"
  let missed = 11
end
let k = 0
while k < 11 & missed = 0
  let n = 2 * (90 - 9 * k)
  let vcm = common[n]
  let ratio = 1e6 * (out[n + 1] - out[n]) / (tap[n + 1] - tap[n])
  let bus_mv = 1e3 * (bus[n] - tap[n] * (bus[n + 1] - bus[n]) / (tap[n + 1] - tap[n]))
  let gm[k] = ratio
  echo "bus common mode $&vcm V, differential $&bus_mv mV: gm $&ratio uS"

  * check the point's common mode and that its taps straddle the balance
  if abs(vcm - 0.9 * k + 2) > 1e-6 | tap[n] >= 0 | tap[n + 1] <= 0
    echo "bus common mode $&vcm V: not the specification's point, or the taps do not straddle the balance"
    let missed = missed + 1
  end
  let k = k + 1
end

* A point that missed leaves the spread out, so the row cannot pass
if missed = 0
  let spread_pct = 100 * (vecmax(gm) - vecmin(gm)) / mean(gm)
  print spread_pct
end
.endc
.end
