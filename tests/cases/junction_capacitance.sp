* island junction capacitance at 1 MHz
XJ a 0 ddnwpsub w=5u l=100u xd=1u
VA a 0 dc {REVERSE} ac 1

.control
echo "point: {REVERSE} V reverse"
ac lin 1 1meg 1meg
let c = -imag(i(va)) / (2 * 3.14159265 * 1e6)
print c
.endc
.end
