* stress case: an input stage of one NMOS on INH, for netlists that hold it without its bias
.subckt canrx_input_stage INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW
XMN1 OUTH INH VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends canrx_input_stage
