* stress case: a PMOS with its gate on CANH and its source, drain and well on VDD
.subckt stress_split_pmos CANH CANL VDD VSS
XM1 VDD CANH VDD VDD sg13_hv_pmos w=1u l=1u
.ends stress_split_pmos
