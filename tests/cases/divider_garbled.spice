* garbled divider: a subcircuit call with one net and no model, and no .ends
.subckt canrx_divider CANH
XR1 a
