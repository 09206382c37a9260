* garbled bias: a transistor whose width has no value, and no .ends
.subckt canrx_bias VDD VSS
XMB1 VBN VBN VSS sg13_hv_nmos w=
