* stress case: an rppd whose body sits 3.59 V below both its ends with CANH at 16 V, on a plain resistor string
.subckt stress_body_inside CANH CANL VSS
XR1 CANH n1 nb rppd w=1u l=10u b=0 m=1
R1 CANH m1 1795
R2 m1 nb 1795
R3 nb m3 3102.5
R4 m3 m4 3102.5
R5 m4 m5 3102.5
R6 m5 VSS 3102.5
.ends stress_body_inside
