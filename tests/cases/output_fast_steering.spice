* canrx_output with DOMB and DOM taken straight from the chain's first two inverters, as the provisional cell
* drove the steering: its edges on the latch's steering gates take about a nanosecond
.subckt canrx_output LA LB DOM DOMB RXD VDD VSS
XMO1 oa LA VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMO2 ob LB VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMO3 oa oa VDD VDD sg13_hv_pmos w=4u l=1u ng=2 m=1
XMO4 ob oa VDD VDD sg13_hv_pmos w=4u l=1u ng=2 m=1
XI1N DOMB ob VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI1P DOMB ob VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XI2N DOM DOMB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI2P DOM DOMB VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XI3N n3 DOM VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XI3P n3 DOM VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XI4N n4 n3 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XI4P n4 n3 VDD VDD sg13_hv_pmos w=50u l=0.4u ng=5 m=1
XI5N RXD n4 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XI5P RXD n4 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=10 m=1
.ends canrx_output
