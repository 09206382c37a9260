* junction case: an island junction with one net where it needs two
.subckt junction_one_net A VSS
XJ2 A ddnwpsub xd=1u
.ends junction_one_net
