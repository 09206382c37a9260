* single {DEVICE}, one finger on its own sources
.lib cornerMOShv.lib mos_{PROCESS}
.temp {TEMP}
XM1 d g s b {DEVICE} w={WIDTH}u l=1u ng=1 m=1
VD d 0 {VDS}
VG g 0 {VGS}
VS s 0 0
VB b 0 {VBS}

.control
echo "point: VDS {VDS} V, VGS {VGS} V, VBS {VBS} V"
op
let id = abs(@n.xm1.{INNER}[ids])
let gm = abs(@n.xm1.{INNER}[gm])
print id gm
.endc
.end
