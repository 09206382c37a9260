* stress case: an rppd whose far end B is on no port, so a voltage table of the ports lacks it
.subckt stress_open_end A VSS
XR1 A B VSS rppd w=1u l=1u
.ends stress_open_end
