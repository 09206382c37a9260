# Edits of the committed cells/canrx_divider.spice that the layout generator must refuse, and the words it refuses
# with. An edit is a literal old and new, or a regular expression over the lines (pattern) and its replacement.

[[edit]]
name = "unknown_device"
old = ".ends canrx_divider"
new = "C1 INH VSS 1p\n.ends canrx_divider"
says = "C1 is none of an rppd unit XR<arm>_<H|L><n>, a dpantenna diode XD<arm>_<H|L><n> and an rhigh ladder unit"

[[edit]]
name = "body_on_a_port"
old = "XRA_H1 INH nah_0_1 VSS"
new = "XRA_H1 INH nah_0_1 VREFP"
says = "XRA_H1 has its body on VREFP, which is neither VSS nor an n-well island of its own"

[[edit]]
name = "shared_island"
old = "XRA_H1 INH nah_0_1 VSS"
new = "XRA_H1 INH nah_0_1 isl_h3"
says = "share the island isl_h3; an island holds one unit"

[[edit]]
name = "no_diode"
pattern = '^XDT_H5 .*\n'
replace = ''
says = "XRT_H5 has its body on the island isl_h5, which needs one dpantenna diode and one rhigh rung"

[[edit]]
name = "no_rung"
pattern = '^XRL_L3 .*\n'
replace = ''
says = "XRT_L3 has its body on the island isl_l3, which needs one dpantenna diode and one rhigh rung"

[[edit]]
name = "diode_off_the_unit"
old = "XDT_H2 nth_0_2 isl_h2"
new = "XDT_H2 nth_0_4 isl_h2"
says = "XDT_H2 has its anode on nth_0_4, not on an end of XRT_H2"

[[edit]]
name = "diode_to_no_island"
old = "XDT_H2 nth_0_2 isl_h2"
new = "XDT_H2 nth_0_2 VSS"
says = "XDT_H2 has its cathode on VSS, which is no unit's n-well island"

[[edit]]
name = "rung_body_elsewhere"
old = "XRL_H4 isl_h4 isl_h3 isl_h4"
new = "XRL_H4 isl_h4 isl_h3 isl_h5"
says = "XRL_H4 has its body on isl_h5, which is neither VSS nor the n-well island at one of its ends"

[[edit]]
name = "foot_not_to_ground"
old = "XRL_H0 lad_h VSS VSS"
new = "XRL_H0 lad_h INH VSS"
says = "XRL_H0 has its body on VSS, so it must run from the end of a ladder to VSS; it runs from lad_h to INH"

[[edit]]
name = "ladder_to_nowhere"
pattern = '^XRL_L0 .*\n'
replace = ''
says = "XRL_L1 runs from the island isl_l1 to lad_l, which is neither another island nor the end of an rhigh to VSS"

[[edit]]
name = "bent_rung"
pattern = '^(XRL_H6 isl_h6 isl_h5 isl_h6 rhigh .*)b=0'
replace = '\1b=2'
says = "XRL_H6 must be a straight single ladder unit (b=0, m=1)"

[[edit]]
name = "rungs_differ"
pattern = '^(XRL_H6 isl_h6 isl_h5 isl_h6 rhigh w=\S+) l=\S+'
replace = '\1 l=20u'
says = "ladder units differ in size"
