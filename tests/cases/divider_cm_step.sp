* divider common-mode step with its tap loads, measured by ngspice apart from the tap bench
.include {NETLIST}
X1 CANH CANL INH INL VREFP 0 canrx_divider
CH INH 0 {LOAD}p
CL INL 0 {LOAD}p
VREF VREFP 0 {VDD}

* both pins from -2 V to 7 V in 5 ns at 20 ns, and back in 5 ns at 225 ns
VH CANH 0 pwl(0 -2 20n -2 25n 7 225n 7 230n -2 450n -2)
VL CANL 0 pwl(0 -2 20n -2 25n 7 225n 7 230n -2 450n -2)
.option klu

.control
echo "point: both pins -2 V to 7 V and back"
tran 0.01n 450n 0 0.1n
let dtap = v(inh) - v(inl)
meas tran rise_before find dtap at=0
meas tran rise_after find dtap at=225n
meas tran rise_high max dtap from=0 to=225n
meas tran rise_low min dtap from=0 to=225n
meas tran fall_after find dtap at=450n
meas tran fall_high max dtap from=225n to=450n
meas tran fall_low min dtap from=225n to=450n
.endc
.end
