* rin: CANH and CANL input resistance around the recessive bus
X1 CANH CANL INH INL VREFP VSS canrx_divider
VGND VSS 0 0
VREF VREFP 0 {vdd}
VH CANH 0 2.5
VL CANL 0 2.5

.control
* step CANH with CANL held
dc VH 2.45 2.55 0.1
let rin_h = -0.1 / (i(vh)[1] - i(vh)[0])
set rin_h_value = "$&rin_h"

* step CANL with CANH held
dc VL 2.45 2.55 0.1
let rin_l = -0.1 / (i(vl)[1] - i(vl)[0])

let rin_h_kohm = $rin_h_value / 1000
let rin_l_kohm = rin_l / 1000
let match_pct = 200 * abs($rin_h_value - rin_l) / ($rin_h_value + rin_l)
print rin_h_kohm rin_l_kohm match_pct
.endc
.end
