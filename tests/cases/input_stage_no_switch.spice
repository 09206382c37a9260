* refused input stage: no current switch
.subckt canrx_input_stage INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW
* PMOS pair and its tail
XMPT sp VBP VDD VDD sg13_hv_pmos w=30u l=2u ng=6 m=1
XMP1 fnh INH sp sp sg13_hv_pmos w=125u l=1u ng=25 m=1
XMP2 fnl INL sp sp sg13_hv_pmos w=125u l=1u ng=25 m=1
* current switch and the mirror that feeds the NMOS pair
XMNM1 nm nm VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
XMNM2 sn nm VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
* NMOS pair under its protection cascodes, whose gate sits a PMOS VSG under VDD, so that a folding node pulled to
* VDD leaves the pair's drains about a threshold under that gate
XMN1 dnh INH sn VSS sg13_hv_nmos w=25u l=1u ng=5 m=1
XMN2 dnl INL sn VSS sg13_hv_nmos w=25u l=1u ng=5 m=1
XMNP1 fph vpr dnh VSS sg13_hv_nmos w=25u l=1u ng=5 m=1
XMNP2 fpl vpr dnl VSS sg13_hv_nmos w=25u l=1u ng=5 m=1
XMPR1 vpr VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1
XMPR2 vpr vpr VDD VDD sg13_hv_pmos w=60u l=2u ng=12 m=1
* folding sinks and NMOS cascodes
XMNF1 fnh VBN VSS VSS sg13_hv_nmos w=15u l=2u ng=3 m=1
XMNF2 fnl VBN VSS VSS sg13_hv_nmos w=15u l=2u ng=3 m=1
XMNC1 OUTH VCN fnh VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XMNC2 OUTL VCN fnl VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
* folding sources and PMOS cascodes
XMPF1 fph VBP VDD VDD sg13_hv_pmos w=45u l=2u ng=9 m=1
XMPF2 fpl VBP VDD VDD sg13_hv_pmos w=45u l=2u ng=9 m=1
XMPC1 OUTH VCP fph VDD sg13_hv_pmos w=30u l=1u ng=6 m=1
XMPC2 OUTL VCP fpl VDD sg13_hv_pmos w=30u l=1u ng=6 m=1
.ends canrx_input_stage
