* beta multiplier current, {NAME}
.include {NETLIST}
VDD VDD 0 3.3
XB VDD 0 VBN VBP VCN VCP VSW canrx_bias
.control
op
let ids = {PROBES}
print ids
.endc
.end
