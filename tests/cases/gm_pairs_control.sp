* control block for benches/gm.sp's circuit: each pair's own gm with the taps at balance at 2.5 V
.control
save v(inh) v(inl) v(d) @n.xstage.xmp1.nsg13_hv_pmos[gm] @n.xstage.xmn1.nsg13_hv_nmos[gm]
echo "point: taps at balance, bus common mode 7 V to 2.5 V"
dc VCM 7 2.5 -0.1
let last = length(v(inh)) - 1
let taps_uv = 1e6 * (v(inh)[last] - v(inl)[last])
let bus_mv = 1e3 * v(d)[last]
let gm_p = 1e6 * @n.xstage.xmp1.nsg13_hv_pmos[gm][last]
let gm_n = 1e6 * @n.xstage.xmn1.nsg13_hv_nmos[gm][last]
print taps_uv bus_mv gm_p gm_n
.endc
.end
