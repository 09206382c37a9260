* divider currents: VREFP's at -2 V common mode, and CANH's either side of 2.5 V for the input resistance
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.6
VH CANH 0 -2
VL CANL 0 -2

.control
echo "point: both pins -2 V, VREFP 3.6 V"
op
let iref = -i(vref)
print iref
alter VH dc=2.499
alter VL dc=2.5
echo "point: CANH 2.499 V, CANL 2.5 V"
op
let ih0 = -i(vh)
print ih0
alter VH dc=2.501
echo "point: CANH 2.501 V, CANL 2.5 V"
op
let ih1 = -i(vh)
print ih1
.endc
.end
