* island threshold: the taps 1 V apart on the bus and at balance, at one common mode
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.3
VH CANH 0 {HIGH}
VL CANL 0 {LOW}

.control
echo "point: CANH {HIGH} V, CANL {LOW} V"
op
let one = v(inh)-v(inl)
print one
alter VH dc={COMMON}
alter VL dc={COMMON}
echo "point: both pins {COMMON} V"
op
let zero = v(inh)-v(inl)
print zero
.endc
.end
