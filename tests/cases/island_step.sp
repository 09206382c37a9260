* island step: CANH from 16 V to -3 V in 1 us and back, powered
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.3
VH CANH 0 pwl(0 16 3u 16 4u -3 7u -3 8u 16 11u 16)
VL CANL 0 2.5

.control
set filetype=binary
save {NODES}
echo "point: CANH steps 16 V to -3 V and back, CANL 2.5 V"
tran 5n 11u
write step.raw
.endc
.end
