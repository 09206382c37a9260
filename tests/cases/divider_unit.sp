* one rppd unit of the divider on 1 V
V1 a 0 1
X1 a 0 0 rppd w={W}u l={L}u

.control
echo "point: 1 V across the unit"
op
let r = -1/i(v1)
print r
.endc
.end
