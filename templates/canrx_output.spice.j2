* {{ generator }}
* canrx_output: the decision stage's diode currents mirrored into one output, and an inverter chain that drives
* RXD. DOM and DOMB are the receiver's state, high and low while the bus reads dominant, for the latch's steering.
.subckt canrx_output LA LB DOM DOMB RXD VDD VSS
{%- macro mos(name, d, g, s, b, device) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }} m=1
{%- endmacro %}
* differential to single ended
{{- mos("XMO1", "oa", "LA", "VSS", "VSS", devices.mirror_n) }}
{{- mos("XMO2", "ob", "LB", "VSS", "VSS", devices.mirror_n) }}
{{- mos("XMO3", "oa", "oa", "VDD", "VDD", devices.mirror_p) }}
{{- mos("XMO4", "ob", "oa", "VDD", "VDD", devices.mirror_p) }}
* inverter chain, each stage wider than the one before
{%- for stage in chain %}
{{- mos("XI" ~ loop.index ~ "N", stage.out, stage.input, "VSS", "VSS", stage.n) }}
{{- mos("XI" ~ loop.index ~ "P", stage.out, stage.input, "VDD", "VDD", stage.p) }}
{%- endfor %}
.ends canrx_output
