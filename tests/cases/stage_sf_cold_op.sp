* bias and input stage at sf_cold with the taps at 0.801 V and 0.85 V, its operating point solved from zero
XB VDD 0 VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage
VDD VDD 0 {vdd}
VH INH 0 0.801
VL INL 0 0.85
VOH OUTH 0 {vdd/2}
VOL OUTL 0 {vdd/2}

.control
echo "point: INH 0.801 V, INL 0.85 V"
op
let i_vdd_ua = -1e6 * i(vdd)
let v_switch = v(vsw)
print i_vdd_ua v_switch
.endc
.end
