* stress case: a tap 0.02 V over VSS with VDD at 3.6 V, VREFP at 0 V and CANH at -3 V puts 3.58 V from the PMOS gate to its well on VDD; a dummy rppd on the tap gives the case a body
.subckt stress_split_inside CANH CANL VDD VREFP VSS
RT1 CANH t1 16666.67
RT2 t1 t2 16666.67
RT3 t2 t3 16666.67
RT4 t3 t4 16666.67
RT5 t4 t5 16666.67
RT6 t5 tap 16666.67
RA1 VREFP a1 50k
RA2 a1 tap 50k
RD1 VDD d1 56250.00
RD2 d1 tap 56250.00
RB tap VSS 14062.50
XRDUM tap tap VSS rppd w=1u l=20u b=0 m=1
XM1 VDD tap VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends stress_split_inside
