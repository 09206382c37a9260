* stress case: two pin-side rppd units on n-well islands, each charged by a p+ diode from its pin-side end
* and drained by an rhigh ladder to VSS, with the islands' junctions to the substrate drawn at xd = 1 um
.subckt stress_islands CANH CANL VSS
XR1 CANH n1 isl1 rppd w=1u l=20u b=0 m=1
XD1 CANH isl1 dpantenna w=0.78u l=0.78u
XJ1 isl1 VSS ddnwpsub ab=400p pb=80u xd=1u
XR2 n1 n2 isl2 rppd w=1u l=20u b=0 m=1
XD2 n1 isl2 dpantenna w=0.78u l=0.78u
XJ2 isl2 VSS ddnwpsub ab=400p pb=80u xd=1u
XR3 n2 VSS VSS rppd w=1u l=20u b=0 m=1
XL1 isl1 isl2 isl1 rhigh w=0.5u l=30u b=0 m=1
XL2 isl2 lad isl2 rhigh w=0.5u l=30u b=0 m=1
XL3 lad VSS VSS rhigh w=0.5u l=30u b=0 m=1
XR4 CANL n3 VSS rppd w=1u l=20u b=0 m=1
XR5 n3 VSS VSS rppd w=1u l=20u b=0 m=1
.ends stress_islands
