* divider case: the drawn divider, renamed canrx_divider_drawn, with 20 fF more on INH than on INL
.subckt canrx_divider CANH CANL INH INL VREFP VSS
XD CANH CANL INH INL VREFP VSS canrx_divider_drawn
CEXTRA INH VSS 20f
.ends canrx_divider
