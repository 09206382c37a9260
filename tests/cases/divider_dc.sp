* divider dc: the taps with the pins at their extremes, then the threshold's two points
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.6
VH CANH 0 -3
VL CANL 0 16

.control
echo "point: CANH -3 V, CANL 16 V, VREFP 3.6 V"
op
let inh = v(inh)
let inl = v(inl)
print inh inl
alter VREF dc=3.3
alter VH dc=7.5
alter VL dc=6.5
echo "point: CANH 7.5 V, CANL 6.5 V, VREFP 3.3 V"
op
let one = v(inh)-v(inl)
print one
alter VH dc=7
alter VL dc=7
echo "point: CANH 7 V, CANL 7 V, VREFP 3.3 V"
op
let zero = v(inh)-v(inl)
print zero
.endc
.end
