# Bad inputs to the sizing, each an edit of the locked limits file and the message it must give

[[limits]]
name = "threshold_window_moved"
old = "min = 500\nmax = 900"
new = "min = 800\nmax = 1200"
says = ["row vth_dominant, corner ff_cold", "outside 800 mV to 1200 mV"]

[[limits]]
name = "threshold_window_just_past"
old = "min = 500\nmax = 900"
new = "min = 636.5\nmax = 900"
says = ["row vth_dominant, corner sf_cold", "636.4 mV at VREFP 3 V", "outside 636.5 mV to 900 mV"]

[[limits]]
name = "island_threshold_just_past"
old = "min = 500\nmax = 900"
new = "min = 615.09\nmax = 900"
says = ["row vth_dominant, corner ss_hot", "615.1 mV at VREFP 3 V and common mode 7 V", "outside 615.09 mV to 900 mV"]

[[limits]]
name = "vdd_just_past_the_stress_limit"
old = "vdd = 3.6\ntemp = -55"
new = "vdd = 3.61\ntemp = -55"
says = ["corner ff_cold: VDD 3.61 V is above row device_stress's 3.6 V"]

[[limits]]
name = "vdd_3.7"
old = "vdd = 3.6\ntemp = -55"
new = "vdd = 3.7\ntemp = -55"
says = ["corner ff_cold: VDD 3.7 V is above row device_stress's 3.6 V"]

[[limits]]
name = "vdd_4.0"
old = "vdd = 3.6\ntemp = 125"
new = "vdd = 4.0\ntemp = 125"
says = ["corner fs_hot: VDD 4 V is above row device_stress's 3.6 V"]

[[limits]]
name = "string_limit"
old = "figure = \"stress.max_v\"\nmax = 3.6"
new = "figure = \"stress.max_v\"\nmax = \"three point six\""
says = ["row device_stress: max = 'three point six' is not a number"]

[[limits]]
name = "string_in_a_vcm_list"
old = "at = {vcm = [-2, -1, 0, 1, 2, 2.5, 3, 4, 5, 6, 7]}"
new = "at = {vcm = [-2, -1, 0, 1, 2, 2.5, 3, 4, 5, 6, \"7\"]}"
says = ["row vth_dominant: at.vcm = ", "is not a list of numbers"]

[[limits]]
name = "string_supply"
old = "vdd = 3.3"
new = "vdd = \"3.3\""
says = ["corner tt: vdd = '3.3' is not a number"]

# Edits that stay inside every limit and must size the committed divider

[[inside]]
name = "threshold_window_just_inside"
old = "min = 500\nmax = 900"
new = "min = 615.0\nmax = 900"

[[inside]]
name = "vdd_at_the_stress_limit"
old = "vdd = 3.6\ntemp = 125"
new = "vdd = 3.6\ntemp = 125"
