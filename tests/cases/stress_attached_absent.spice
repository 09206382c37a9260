* stress case: the string and a netlist that is not there
.include stress_string.spice
.include stress_absent.spice
