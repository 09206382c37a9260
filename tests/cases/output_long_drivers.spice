* canrx_output as sized before the slow-crossing mend: DOM and DOMB from 1 um x 10 um inverters into a gate
* capacitance each, whose gates couple the chain's edges into DOM and DOMB and push them past the rails
.subckt canrx_output LA LB DOM DOMB RXD VDD VSS
* differential to single ended
XMO1 oa LA VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMO2 ob LB VSS VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMO3 oa oa VDD VDD sg13_hv_pmos w=4u l=1u ng=2 m=1
XMO4 ob oa VDD VDD sg13_hv_pmos w=4u l=1u ng=2 m=1
* inverter chain, each stage wider than the one before
XI1N n1 ob VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI1P n1 ob VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XI2N n2 n1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI2P n2 n1 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XI3N n3 n2 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1
XI3P n3 n2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1
XI4N n4 n3 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XI4P n4 n3 VDD VDD sg13_hv_pmos w=50u l=0.4u ng=5 m=1
XI5N RXD n4 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XI5P RXD n4 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=10 m=1
* steering drivers, 1 um x 10 um, each into a gate capacitance
XS1N DOM n1 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
XS1P DOM n1 VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=1
XS2N DOMB n2 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
XS2P DOMB n2 VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=1
XSC1 VSS DOM VSS VSS sg13_hv_nmos w=5u l=5u ng=1 m=1
XSC2 VSS DOMB VSS VSS sg13_hv_nmos w=5u l=5u ng=1 m=1
.ends canrx_output
