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
* steering drivers: weak inverters from the chain into a gate capacitance each, so that DOM and DOMB move over tens
* of ns. A rail-to-rail edge in a nanosecond on the steering gates couples into OUTH and OUTL more than the few mV
* by which the stage has passed its threshold, and pulls the latch back to its old state.
{{- mos("XS1N", "DOM", "n1", "VSS", "VSS", devices.steer_driver_n) }}
{{- mos("XS1P", "DOM", "n1", "VDD", "VDD", devices.steer_driver_p) }}
{{- mos("XS2N", "DOMB", "n2", "VSS", "VSS", devices.steer_driver_n) }}
{{- mos("XS2P", "DOMB", "n2", "VDD", "VDD", devices.steer_driver_p) }}
{{- mos("XSC1", "VSS", "DOM", "VSS", "VSS", devices.steer_capacitor) }}
{{- mos("XSC2", "VSS", "DOMB", "VSS", "VSS", devices.steer_capacitor) }}
.ends canrx_output
