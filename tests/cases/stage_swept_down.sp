* stage and bias swept down to one tap
{INCLUDES}
VDD VDD 0 {VDD}
XB VDD 0 VBN VBP VCN VCP VSW canrx_bias
XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage
VCM INH 0 {TAP}
VL INL INH 0
VOH OUTH 0 {OUTPUT}
VOL OUTL 0 {OUTPUT}
.control
dc VCM 1.5 {STOP} -0.005
let current = -i(vdd)
let last = current[length(current) - 1]
print last
.endc
.end
