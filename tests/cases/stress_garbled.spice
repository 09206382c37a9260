* stress case: a subcircuit call with one net and no model, which the netlist reader refuses
.subckt stress_string CANH CANL VSS
XR1 CANH
