* start-up stack: the committed bias cell alone at the corner's supply
.include {NETLIST}
.option rshunt=1e12
VDD VDD 0 {VDD}
XB VDD 0 VBN VBP VCN VCP VSW canrx_bias

.control
echo "point: VDD {VDD} V"
op
let stack = abs(@n.xb.xms1a.nsg13_hv_pmos[ids])
print stack
.endc
.end
