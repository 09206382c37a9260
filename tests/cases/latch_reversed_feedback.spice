* the provisional latch with DOM and DOMB swapped on its steering devices, so that its feedback is negative
.subckt canrx_latch OUTH OUTL LA LB DOM DOMB VDD VSS VBP
XMRS vref VBP VDD VDD sg13_hv_pmos w=60u l=2u ng=12 m=1
XMRD vref vref VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XRLH OUTH vref VSS rppd w=1u l=100u b=0 m=1
XRLL OUTL vref VSS rppd w=1u l=100u b=0 m=1
XMLT lt VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=8 m=1
XML1 LA OUTH lt lt sg13_hv_pmos w=20u l=1u ng=4 m=1
XML2 LB OUTL lt lt sg13_hv_pmos w=20u l=1u ng=4 m=1
XMD1 LA LA VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD2 LB LB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMX1 LA LB VSS VSS sg13_hv_nmos w=3.75u l=1u ng=1 m=1
XMX2 LB LA VSS VSS sg13_hv_nmos w=3.75u l=1u ng=1 m=1
XMHT ht VBP VDD VDD sg13_hv_pmos w=1.6u l=2u ng=1 m=1
XMH1 OUTH DOMB ht ht sg13_hv_pmos w=5u l=1u ng=1 m=1
XMH2 OUTL DOM ht ht sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends canrx_latch
