* stress case: five equal rppd segments from CANH to VSS and one NMOS on CANL
.subckt stress_string CANH CANL VSS
XR1 CANH n1 VSS rppd w=1u l=20u b=0 m=1
XR2 n1 n2 VSS rppd w=1u l=20u b=0 m=1
XR3 n2 n3 VSS rppd w=1u l=20u b=0 m=1
XR4 n3 n4 VSS rppd w=1u l=20u b=0 m=1
XR5 n4 VSS VSS rppd w=1u l=20u b=0 m=1
XR6 CANL n5 VSS rppd w=1u l=20u b=0 m=1
XR7 n5 VSS VSS rppd w=1u l=20u b=0 m=1
XM1 n5 VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends stress_string
