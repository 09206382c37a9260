* stress case: extraction ties, one for a net that only capacitors reach and two that stay devices
.subckt stress_floating_tie CANH CANL VSS
XR1 CANH n1 VSS rppd w=1u l=10u b=0 m=1
XR2 n1 VSS VSS rppd w=1u l=10u b=0 m=1
Rfloat1 floating VSS 1e15
C1 CANH floating 10f
Rfloat2 n1 VSS 1e15
Rfloat3 lonely VSS 1e11
C2 lonely CANL 1f
.ends stress_floating_tie
