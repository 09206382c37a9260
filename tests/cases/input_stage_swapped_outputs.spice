* canrx_input_stage with OUTH and OUTL swapped, around the drawn stage renamed canrx_input_stage_drawn
.subckt canrx_input_stage INH INL OUTH OUTL VDD VSS VBN VBP VCN VCP VSW
XS INH INL OUTL OUTH VDD VSS VBN VBP VCN VCP VSW canrx_input_stage_drawn
.ends
