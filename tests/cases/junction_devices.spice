* junction case: two antenna diodes, an isolated p-well box and an island junction, as the stress bench counts them
.subckt junction_devices CANH CANL VSS
XD1 CANH w dpantenna w=1u l=1u
XD2 VSS CANL dantenna w=1u l=1u
XT1 pw w VSS isolbox l=10u w=10u xd=1u
XJ1 w VSS ddnwpsub ab=1p pb=4u xd=1u
.ends junction_devices
