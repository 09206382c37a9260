* {{ generator }}
* canrx_latch: rppd loads that turn the summing stage's output currents into voltages about a reference, a decision
* stage on those voltages, and the hysteresis current that the receiver's state steers into one output or the other.
.subckt canrx_latch OUTH OUTL LA LB DOM DOMB VDD VSS VBP
{%- macro mos(name, d, g, s, b, device) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }} m=1
{%- endmacro %}
* load reference: a diode fed from the bias, which sinks and sources the outputs' common-mode current
{{- mos("XMRS", "vref", "VBP", "VDD", "VDD", devices.reference_source) }}
{{- mos("XMRD", "vref", "vref", "VSS", "VSS", devices.reference_diode) }}
XRLH OUTH vref VSS rppd w={{ load.w }} l={{ load.l }} b=0 m=1
XRLL OUTL vref VSS rppd w={{ load.w }} l={{ load.l }} b=0 m=1
* decision stage: PMOS pair in an n-well on its common source, diodes beside narrower cross-coupled devices
{{- mos("XMLT", "lt", "VBP", "VDD", "VDD", devices.tail) }}
{{- mos("XML1", "LA", "OUTH", "lt", "lt", devices.pair) }}
{{- mos("XML2", "LB", "OUTL", "lt", "lt", devices.pair) }}
{{- mos("XMD1", "LA", "LA", "VSS", "VSS", devices.diode) }}
{{- mos("XMD2", "LB", "LB", "VSS", "VSS", devices.diode) }}
{{- mos("XMX1", "LA", "LB", "VSS", "VSS", devices.cross) }}
{{- mos("XMX2", "LB", "LA", "VSS", "VSS", devices.cross) }}
* hysteresis current: into OUTH while the bus reads recessive (DOM low), into OUTL while it reads dominant
{{- mos("XMHT", "ht", "VBP", "VDD", "VDD", devices.hysteresis_source) }}
{{- mos("XMH1", "OUTH", "DOM", "ht", "ht", devices.steer) }}
{{- mos("XMH2", "OUTL", "DOMB", "ht", "ht", devices.steer) }}
* Neutralising dummies: a switch-sized device on each output, gated by the other output's steering signal. A switch
* in triode gives up or takes its channel charge as its gate moves, before its current changes, and pushes the
* outputs back towards the old state; each dummy puts the same charge on the other output.
{{- mos("XMN1", "OUTL", "DOM", "OUTL", "ht", devices.steer) }}
{{- mos("XMN2", "OUTH", "DOMB", "OUTH", "ht", devices.steer) }}
.ends canrx_latch
