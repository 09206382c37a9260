* stress case: two rppd units in series, for the worst of two unequal pairs
.subckt stress_two A B C VSS
XR1 A B VSS rppd w=1u l=20u
XR2 B C VSS rppd w=1u l=20u
.ends stress_two
