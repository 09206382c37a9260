* stress case: a diode line that the stress bench cannot classify
.subckt stress_unknown CANH CANL VSS
XR1 CANH CANL VSS rppd w=1u l=10u b=0 m=1
D1 CANL VSS dantenna
.ends stress_unknown
