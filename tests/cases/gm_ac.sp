* gm, AC form: input stage transconductance over the bus common mode, each point solved from zero
XDIV CANH CANL INH INL VREFP VSS canrx_divider
XBIAS VDD VSS VBN VBP VCN VCP VSW canrx_bias
XSTAGE INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW canrx_input_stage
VGND VSS 0 0
VSUP VDD 0 {vdd}
VREF VREFP 0 {vdd}

* bus common mode, with the differential split about it
VCM CM 0 -2
VH CANH CM 0 ac 0.5
VL CANL CM 0 ac 0.5 180

* outputs held at half the supply
VOH OUTH 0 {vdd/2}
VOL OUTL 0 {vdd/2}
* KLU: the extracted divider's operating points take far longer in ngspice's default solver
* rshunt: 1 Tohm from every node to ground, at most 10 pA from any node. Without it the operating point at
* sf_cold with the pins at -2 V ends in NaN through gmin and source stepping; with it the other four corners
* read the same spread to four digits (tt 11.877 %, signoff sim gm, with and without)
.option klu rshunt=1e12

.control
* loop state stays in the const plot, and each analysis hands its figures over in variables
let gm = vector(11)
let k = 0
foreach vcm -2 -1.1 -0.2 0.7 1.6 2.5 3.4 4.3 5.2 6.1 7
  alter vcm dc = $vcm
  echo "point: bus common mode $vcm V"

  * bus differential that balances the taps
  * The divider puts the receiver's threshold between the taps, so at zero bus differential both pairs
  * would run unbalanced. Secant steps on the operating point find the threshold instead.
  let bus = 0
  let step = 0.5
  let pass = 0
  while pass < 3
    alter vh dc = 0.5 * bus
    alter vl dc = -0.5 * bus
    op
    let tap = v(inh) - v(inl)
    set tap = "$&tap"
    setplot const
    let after = $tap
    if pass > 0
      let step = after * step / (before - after)
    end
    let before = after
    let bus = bus + step
    let pass = pass + 1
  end
  let bus = bus - step
  alter vh dc = 0.5 * bus
  alter vl dc = -0.5 * bus

  * transconductance at 1 kHz
  ac lin 1 1k 1k
  let ratio = 1e6 * real((i(vol) - i(voh)) / (v(inh) - v(inl)))
  set ratio = "$&ratio"
  setplot const
  let gm[k] = $ratio
  let bus_mv = 1e3 * bus
  echo "bus common mode $vcm V, differential $&bus_mv mV: gm $ratio uS"
  let k = k + 1
end
let spread_pct = 100 * (vecmax(gm) - vecmin(gm)) / mean(gm)
print spread_pct
.endc
.end
