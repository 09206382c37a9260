* {{ generator }}
* canrx_input_stage: NMOS and PMOS pairs from the taps, summed in a folded cascode, with the current switch
* that hands the PMOS tail to the NMOS pair through a {{ mirror.ratio }}:1 mirror as the common mode rises.
* Each PMOS pair shares an n-well with its common source, so that no gate sees the supply across it.
.subckt canrx_input_stage INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW
{%- macro mos(name, d, g, s, b, device) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }} m=1
{%- endmacro %}
* PMOS pair and its tail
{{- mos("XMPT", "sp", "VBP", "VDD", "VDD", devices.tail_p) }}
{{- mos("XMP1", "fnh", "INH", "sp", "sp", devices.pair_p) }}
{{- mos("XMP2", "fnl", "INL", "sp", "sp", devices.pair_p) }}
* current switch and the mirror that feeds the NMOS pair
{{- mos("XMSW", "nm", "VSW", "sp", "sp", devices.switch) }}
{{- mos("XMNM1", "nm", "nm", "VSS", "VSS", devices.mirror_in) }}
{{- mos("XMNM2", "sn", "nm", "VSS", "VSS", devices.mirror_out) }}
* NMOS pair under its protection cascodes, whose gate sits a PMOS VSG under VDD, so that a folding node pulled to
* VDD leaves the pair's drains about a threshold under that gate
{{- mos("XMN1", "dnh", "INH", "sn", "VSS", devices.pair_n) }}
{{- mos("XMN2", "dnl", "INL", "sn", "VSS", devices.pair_n) }}
{{- mos("XMNP1", "fph", "vpr", "dnh", "VSS", devices.protect_n) }}
{{- mos("XMNP2", "fpl", "vpr", "dnl", "VSS", devices.protect_n) }}
{{- mos("XMPR1", "vpr", "VBN", "VSS", "VSS", devices.core_n) }}
{{- mos("XMPR2", "vpr", "vpr", "VDD", "VDD", devices.protect_diode) }}
* folding sinks and NMOS cascodes
{{- mos("XMNF1", "fnh", "VBN", "VSS", "VSS", devices.fold_n) }}
{{- mos("XMNF2", "fnl", "VBN", "VSS", "VSS", devices.fold_n) }}
{{- mos("XMNC1", "OUTH", "VCN", "fnh", "VSS", devices.cascode_n) }}
{{- mos("XMNC2", "OUTL", "VCN", "fnl", "VSS", devices.cascode_n) }}
* folding sources and PMOS cascodes
{{- mos("XMPF1", "fph", "VBP", "VDD", "VDD", devices.fold_p) }}
{{- mos("XMPF2", "fpl", "VBP", "VDD", "VDD", devices.fold_p) }}
{{- mos("XMPC1", "OUTH", "VCP", "fph", "VDD", devices.cascode_p) }}
{{- mos("XMPC2", "OUTL", "VCP", "fpl", "VDD", devices.cascode_p) }}
.ends canrx_input_stage
