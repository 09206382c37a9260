* stress case: three rppd segments from CANH to VSS and one NMOS on CANL, worked by hand at one point
.subckt stress_hand CANH CANL VSS
XR1 CANH n1 VSS rppd w=1u l=20u
XR2 n1 n2 VSS rppd w=1u l=20u
XR3 n2 VSS VSS rppd w=1u l=20u
XM1 CANL n2 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends stress_hand
