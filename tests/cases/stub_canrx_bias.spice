* stub of an extracted canrx_bias, for the tests that find netlists by name or date
.subckt canrx_bias A
.ends
