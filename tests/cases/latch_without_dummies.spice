* canrx_latch as sized before the slow-crossing mend: the steering switches without their neutralising dummies
.subckt canrx_latch OUTH OUTL LA LB DOM DOMB VDD VSS VBP
* load reference: a diode fed from the bias, which sinks and sources the outputs' common-mode current
XMRS vref VBP VDD VDD sg13_hv_pmos w=60u l=2u ng=12 m=1
XMRD vref vref VSS VSS sg13_hv_nmos w=5u l=5.76u ng=1 m=1
XRLH OUTH vref VSS rppd w=1u l=100.9u b=0 m=1
XRLL OUTL vref VSS rppd w=1u l=100.9u b=0 m=1
* decision stage: PMOS pair in an n-well on its common source, diodes beside narrower cross-coupled devices
XMLT lt VBP VDD VDD sg13_hv_pmos w=40u l=2u ng=8 m=1
XML1 LA OUTH lt lt sg13_hv_pmos w=40u l=1u ng=8 m=1
XML2 LB OUTL lt lt sg13_hv_pmos w=40u l=1u ng=8 m=1
XMD1 LA LA VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMD2 LB LB VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMX1 LA LB VSS VSS sg13_hv_nmos w=3u l=1u ng=3 m=1
XMX2 LB LA VSS VSS sg13_hv_nmos w=3u l=1u ng=3 m=1
* hysteresis current: into OUTH while the bus reads recessive (DOM low), into OUTL while it reads dominant
XMHT ht VBP VDD VDD sg13_hv_pmos w=1u l=1.4u ng=1 m=1
XMH1 OUTH DOM ht ht sg13_hv_pmos w=2u l=1u ng=1 m=1
XMH2 OUTL DOMB ht ht sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends canrx_latch
