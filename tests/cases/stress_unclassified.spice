* stress case: a MIM capacitor, which the stress bench has no terminal pairs for
.subckt stress_unclassified CANH CANL VSS
X1 CANH CANL VSS cap_cmim w=1u l=1u
.ends stress_unclassified
