* divider monte carlo: copies of the divider with their own mismatch, each at the threshold's two points
.include {NETLIST}
{COPIES}
VREF VREFP 0 3.3
VH CANH 0 7.5
VL CANL 0 6.5

.control
echo "point: CANH 7.5 V, CANL 6.5 V"
op
{ONE}
alter VH dc=7
alter VL dc=7
echo "point: CANH 7 V, CANL 7 V"
op
{ZERO}
.endc
.end
