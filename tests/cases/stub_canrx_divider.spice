* stub of an extracted canrx_divider, for the tests that find netlists by name or date
.subckt canrx_divider A
.ends
