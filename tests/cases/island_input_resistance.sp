* island input resistance: CANH either side of 2.5 V, ladders and diodes conducting
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.3
VH CANH 0 2.5
VL CANL 0 2.5

.control
echo "point: CANH 2.499 V and 2.501 V, CANL 2.5 V"
dc VH 2.499 2.501 0.002
let rin = -0.002 / (i(vh)[1] - i(vh)[0])
print rin
.endc
.end
