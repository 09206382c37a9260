* island voltages: CANH at 16 V unpowered, then at -3 V powered
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 0
VH CANH 0 16
VL CANL 0 2.5

.control
echo "point: CANH 16 V, CANL 2.5 V, VREFP 0 V"
op
{ISLANDS}
alter VREF dc=3.3
alter VH dc=-3
echo "point: CANH -3 V, CANL 2.5 V, VREFP 3.3 V"
op
{ISLANDS}
.endc
.end
