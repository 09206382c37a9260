* threshold ramp: RXD edges on slow ramps of the bus differential through each threshold
XD CANH CANL INH INL VREFP VSS canrx_divider
XB VDD VSS VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW canrx_input_stage
XL OUTH OUTL LA LB DOM DOMB VDD VSS VBP canrx_latch
XO LA LB DOM DOMB RXD VDD VSS canrx_output
VGND VSS 0 0
VSUP VDD 0 {vdd}
VREF VREFP 0 {vdd}
VCM CM 0 {vcm}
EH CANH CM D 0 0.5
EL CANL CM D 0 -0.5

* From 400 mV: fast to 20 mV short of the dominant threshold, 10 mV/us to 10 mV past it, fast to 5 mV over the
* recessive threshold, and 2.5 mV/us to 3 mV under it. At 10 mV/us RXD rose 2.3 mV later on the recessive edge
* than at 2.5 mV/us (tt, 2.5 V), and fell 0.2 mV later on the dominant one. The recessive ramp ends soon after
* RXD first rises, because on the provisional latch RXD then pulses, and a longer run of pulses ended one ramp
* with a time step too small.
VD D 0 pwl(0 0.4 200n {(dom_mv - 20) / 1000} 3.2u {(dom_mv + 10) / 1000} 3.4u {(rec_mv + 5) / 1000}
+ 6.6u {(rec_mv - 3) / 1000})

* trtol=1 as in benches/threshold.sp: with the default 7 the ramp at ff_cold and -2 V ended with a time step too
* small at the divider's island diode.
.option klu rshunt=1e12 cshunt=1e-16 noopiter method=gear trtol=1

.control
save v(d) v(rxd) v(vdd)
echo "point: ramp through both thresholds"
tran 2n 6.6u 0 2n
let half = v(vdd)[0] / 2
let vid = 1000 * v(d)

* differential at the first RXD fall on the upward ramp and the first rise on the downward one
let falls = (time gt 200e-9) * (time lt 3.2e-6) * (v(rxd) lt half)
let fall_s = vecmin(time + (1 - falls))
let rises = (time gt 3.4e-6) * (v(rxd) gt half)
let rise_s = vecmin(time + (1 - rises))
let ramp_dom_mv = vecmax(vid * (time eq fall_s))
let ramp_rec_mv = vecmax(vid * (time eq rise_s))
print fall_s rise_s ramp_dom_mv ramp_rec_mv
.endc
.end
