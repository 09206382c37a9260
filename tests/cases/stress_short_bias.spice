* stress case: a bias that lacks the cascode and switch ports the input stage takes
.subckt canrx_bias VDD VSS VBN VBP
XMB1 VBN VBN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMB2 VBP VBP VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends canrx_bias
