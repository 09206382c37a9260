* stress case: a short rppd over four slightly longer ones, 3.59 V on the top one at 16 V, each body on its lower end
.subckt stress_inside CANH CANL VSS
XR1 CANH n1 n1 rppd w=1u l=10u b=0 m=1
XR2 n1 n2 n2 rppd w=1u l=8.605u b=0 m=1
XR3 n2 n3 n3 rppd w=1u l=8.605u b=0 m=1
XR4 n3 n4 n4 rppd w=1u l=8.605u b=0 m=1
XR5 n4 VSS VSS rppd w=1u l=8.605u b=0 m=1
XR6 CANL n5 n5 rppd w=1u l=50u b=0 m=1
XR7 n5 n6 n6 rppd w=1u l=50u b=0 m=1
XR8 n6 n7 n7 rppd w=1u l=50u b=0 m=1
XR9 n7 n8 n8 rppd w=1u l=50u b=0 m=1
XR10 n8 n9 n9 rppd w=1u l=50u b=0 m=1
XR11 n9 VSS VSS rppd w=1u l=50u b=0 m=1
.ends stress_inside
