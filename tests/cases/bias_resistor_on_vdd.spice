* canrx_bias with its beta multiplier resistor on VDD, which the generator refuses
* canrx_bias: constant-gm bias, a beta multiplier with its resistor in rppd and a start-up branch, giving the
* gate voltages of every current source and cascode of the input stage and the latch, and the switch reference.
.subckt canrx_bias VDD VSS VBN VBP VCN VCP VSW
* beta multiplier: the wide NMOS sets its current through the resistor
XMB1 VBN VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1
XMB2 VBP VBN nr VSS sg13_hv_nmos w=20u l=2u ng=4 m=1
XRB nr VSS VDD rppd w=1u l=80.6u b=0 m=1
XMB3 VBN VBP VDD VDD sg13_hv_pmos w=15u l=2u ng=3 m=1
XMB4 VBP VBP VDD VDD sg13_hv_pmos w=15u l=2u ng=3 m=1
* cascode gates: a mirrored current into a diode of lower W/L
XMCN1 VCN VBP VDD VDD sg13_hv_pmos w=15u l=2u ng=3 m=1
XMCN2 VCN VCN VSS VSS sg13_hv_nmos w=1u l=3.91u ng=1 m=1
XMCP1 VCP VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 m=1
XMCP2 VCP VCP VDD VDD sg13_hv_pmos w=1u l=4.28u ng=1 m=1
* switch reference: a fraction of VDD, which the taps follow through VREFP
XRS1 VDD VSW VSS rhigh w=0.5u l=300u b=0 m=1
XRS2 VSW VSS VSS rhigh w=0.5u l=231.1u b=0 m=1
* start-up: a stack of long PMOS, each in its own n-well on its source, holds su high until four times the bias current pulls it down; while high, XMS3 pulls VBP low
XMS1a ss1 VSS VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=1
XMS1b ss2 VSS ss1 ss1 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMS1c ss3 VSS ss2 ss2 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMS1d su VSS ss3 ss3 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMS2 su VBN VSS VSS sg13_hv_nmos w=20u l=2u ng=4 m=1
XMS3 VBP su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends canrx_bias
