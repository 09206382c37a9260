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
* steering drivers: small inverters, each into an RC, so that DOM and DOMB move monotonically and within the rails.
* A long-channel driver's gate couples the chain's edge into its output and pushes it past a rail the wrong way first.
{{- mos("XS1N", "s1", "n1", "VSS", "VSS", devices.steer_driver_n) }}
{{- mos("XS1P", "s1", "n1", "VDD", "VDD", devices.steer_driver_p) }}
{{- mos("XS2N", "s2", "n2", "VSS", "VSS", devices.steer_driver_n) }}
{{- mos("XS2P", "s2", "n2", "VDD", "VDD", devices.steer_driver_p) }}
XRS1 s1 DOM VSS {{ steer_resistor.model }} w={{ steer_resistor.w }} l={{ steer_resistor.l }} b=0 m=1
XRS2 s2 DOMB VSS {{ steer_resistor.model }} w={{ steer_resistor.w }} l={{ steer_resistor.l }} b=0 m=1
{{- mos("XSC1", "VSS", "DOM", "VSS", "VSS", devices.steer_capacitor) }}
{{- mos("XSC2", "VSS", "DOMB", "VSS", "VSS", devices.steer_capacitor) }}
.ends canrx_output
