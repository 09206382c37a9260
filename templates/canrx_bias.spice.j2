* {{ generator }}
* canrx_bias: constant-gm bias, a beta multiplier with its resistor in rppd and a start-up branch, giving the
* gate voltages of every current source and cascode of the input stage and the latch, and the switch reference.
.subckt canrx_bias VDD VSS VBN VBP VCN VCP VSW
{%- macro mos(name, d, g, s, b, device) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }} m=1
{%- endmacro %}
* beta multiplier: the wide NMOS sets its current through the resistor
{{- mos("XMB1", "VBN", "VBN", "VSS", "VSS", devices.core_n) }}
{{- mos("XMB2", "VBP", "VBN", "nr", "VSS", devices.core_n_wide) }}
XRB nr VSS VSS rppd w={{ resistor.w }} l={{ resistor.l }} b=0 m={{ resistor.m }}
{{- mos("XMB3", "VBN", "VBP", "VDD", "VDD", devices.core_p) }}
{{- mos("XMB4", "VBP", "VBP", "VDD", "VDD", devices.core_p) }}
* cascode gates: a mirrored current into a diode of lower W/L
{{- mos("XMCN1", "VCN", "VBP", "VDD", "VDD", devices.core_p) }}
{{- mos("XMCN2", "VCN", "VCN", "VSS", "VSS", devices.cascode_diode_n) }}
{{- mos("XMCP1", "VCP", "VBN", "VSS", "VSS", devices.core_n) }}
{{- mos("XMCP2", "VCP", "VCP", "VDD", "VDD", devices.cascode_diode_p) }}
* switch reference: a fraction of VDD, which the taps follow through VREFP
XRS1 VDD VSW VSS rhigh w={{ reference.w }} l={{ reference.top_l }} b=0 m=1
XRS2 VSW VSS VSS rhigh w={{ reference.w }} l={{ reference.bottom_l }} b=0 m=1
* start-up: a stack of long PMOS, each in its own n-well on its source, holds su high until four times the bias current pulls it down; while high, XMS3 pulls VBP low
{%- for n in range(startup_stack) %}
{%- set source = "VDD" if n == 0 else "ss" ~ n %}
{{- mos("XMS1" ~ "abcdefgh"[n], "su" if n == startup_stack - 1 else "ss" ~ (n + 1), "VSS", source, source,
        devices.startup_pullup) }}
{%- endfor %}
{{- mos("XMS2", "su", "VBN", "VSS", "VSS", devices.core_n_wide) }}
{{- mos("XMS3", "VBP", "su", "VSS", "VSS", devices.startup_kick) }}
.ends canrx_bias
