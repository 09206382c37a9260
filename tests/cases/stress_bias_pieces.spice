* stress case: an extracted bias whose resistor bodies sit on pieces of VSS, and one on an inner well
.subckt canrx_bias VDD VSS VBN VBP VCN VCP VSW
XRB nr VSS__label9xt0 VSS__label9xt3 rppd w=1u l=20u
XRS VDD VSW VSS__label9xt21 rhigh w=0.5u l=20u
XRW VSW VCN nwell1 rppd w=1u l=20u
.ends canrx_bias
