* provisional hand-sized netlist until bierail size output writes this cell; do not edit
.subckt canrx_output LA LB DOM DOMB RXD VDD VSS
XMO1 oa LA VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XMO2 ob LB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XMO3 oa oa VDD VDD sg13_hv_pmos w=10u l=1u ng=2 m=1
XMO4 ob oa VDD VDD sg13_hv_pmos w=10u l=1u ng=2 m=1
XI1N DOMB ob VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI1P DOMB ob VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XI2N DOM DOMB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI2P DOM DOMB VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XI3N n3 DOM VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XI3P n3 DOM VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=1
XI4N n4 n3 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XI4P n4 n3 VDD VDD sg13_hv_pmos w=50u l=0.4u ng=10 m=1
XI5N RXD n4 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 m=1
XI5P RXD n4 VDD VDD sg13_hv_pmos w=200u l=0.4u ng=40 m=1
.ends canrx_output
