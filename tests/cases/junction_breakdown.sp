* island junction breakdown at 1 uA
.temp {TEMP}
XJ a 0 ddnwpsub w=5u l=100u xd={XD}u
VA a 0 0

.control
echo "point: reverse sweep 8 V to 40 V"
dc VA 8 40 0.01
meas dc vbd when i(va)=-1e-6 fall=1
.endc
.end
