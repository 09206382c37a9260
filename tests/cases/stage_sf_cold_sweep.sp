* bias and input stage at sf_cold with the taps at 0.801 V and 0.85 V, reached by a sweep of their common mode down from 1.5 V
XB VDD 0 VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage
VDD VDD 0 {vdd}
VCM CM 0 1.5
VH INH CM -0.0245
VL INL CM 0.0245
VOH OUTH 0 {vdd/2}
VOL OUTL 0 {vdd/2}

.control
echo "point: tap common mode from 1.5 V to 0.8255 V"
dc VCM 1.5 0.8255 -0.0355
let last = length(v(cm)) - 1
let v_common = v(cm)[last]
let i_vdd_ua = -1e6 * i(vdd)[last]
let v_switch = v(vsw)[last]
print v_common i_vdd_ua v_switch
.endc
.end
