# Bad inputs, each an edit of a committed input and the message it must give

# Edits of the locked limits file. An early case is refused before the sizing starts.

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
new = "min = 615.04\nmax = 900"
says = ["row vth_dominant, corner ss_hot", "615.0 mV at VREFP 3 V and common mode 7 V", "outside 615.04 mV to 900 mV"]

[[limits]]
name = "vdd_just_past_the_stress_limit"
old = "vdd = 3.6\ntemp = -55"
new = "vdd = 3.61\ntemp = -55"
says = ["corner ff_cold: VDD 3.61 V is above row device_stress's 3.6 V"]
early = true

[[limits]]
name = "vdd_3.7"
old = "vdd = 3.6\ntemp = -55"
new = "vdd = 3.7\ntemp = -55"
says = ["corner ff_cold: VDD 3.7 V is above row device_stress's 3.6 V"]
early = true

[[limits]]
name = "vdd_4.0"
old = "vdd = 3.6\ntemp = 125"
new = "vdd = 4.0\ntemp = 125"
says = ["corner fs_hot: VDD 4 V is above row device_stress's 3.6 V"]
early = true

[[limits]]
name = "string_limit"
old = "figure = \"stress.max_v\"\nmax = 3.6"
new = "figure = \"stress.max_v\"\nmax = \"three point six\""
says = ["row device_stress: max = 'three point six' is not a number"]
early = true

[[limits]]
name = "string_in_a_vcm_list"
old = "at = {vcm = [-2, -1, 0, 1, 2, 2.5, 3, 4, 5, 6, 7]}"
new = "at = {vcm = [-2, -1, 0, 1, 2, 2.5, 3, 4, 5, 6, \"7\"]}"
says = ["row vth_dominant: at.vcm = ", "is not a list of numbers"]
early = true

[[limits]]
name = "string_supply"
old = "vdd = 3.3"
new = "vdd = \"3.3\""
says = ["corner tt: vdd = '3.3' is not a number"]
early = true

[[limits]]
name = "process_nokit"
old = "process = \"tt\""
new = "process = \"nokit\""
says = ["corner tt: process 'nokit' is no section of the kit's cornerMOShv.lib (tt, "]
early = true

# Edits that stay inside every limit and must size the committed divider

[[inside]]
name = "threshold_window_just_inside"
old = "min = 500\nmax = 900"
new = "min = 615.0\nmax = 900"

# The supply at the stress limit itself, written with a trailing zero
[[inside]]
name = "vdd_at_the_stress_limit"
old = "vdd = 3.6\ntemp = 125"
new = "vdd = 3.60\ntemp = 125"

# Edits of the design file, each refused before the sizing starts unless it names its progress lines. Where a case
# needs more than one edit, edits lists them as pairs of old and new text.

[[design]]
name = "threshold_negative"
old = "threshold_mv = 700"
new = "threshold_mv = -700"
says = ["[divider] threshold_mv = -700 must be above 0"]

[[design]]
name = "threshold_zero"
old = "threshold_mv = 700"
new = "threshold_mv = 0"
says = ["[divider] threshold_mv = 0 must be above 0"]

[[design]]
name = "threshold_nan"
old = "threshold_mv = 700"
new = "threshold_mv = nan"
says = ["[divider] threshold_mv = nan is not a finite number"]

# The threshold reaches (700 + 5) mV x 3.6 / 3.3 = 769.09 mV at the highest supply.
[[design]]
name = "bus_step_just_under_the_threshold"
old = "bus_step_v = 1.5"
new = "bus_step_v = 0.769"
says = ["[divider] bus_step_v = 0.769 never crosses the threshold at fs_hot, up to 769.1 mV at VREFP 3.6 V"]

[[design]]
name = "sigma_negative"
old = "sigma_max_mv = 12"
new = "sigma_max_mv = -12"
says = ["[divider] sigma_max_mv = -12 must be above 0"]

# The largest unit of the search range, 4 um x 150 um, gives 2.23 mV from the rppd units alone, as the message
# below says.
[[design]]
name = "sigma_out_of_reach"
old = "sigma_max_mv = 12"
new = "sigma_max_mv = 2.2"
says = ["[divider] sigma_max_mv = 2.2 is out of reach: the rppd units alone give at least 2.23 mV, with units of 4 um x 150 um"]

# Reachable by the rppd units alone, missed once the ladder's rungs are added: the search runs over two widths for
# each of the three unit counts that keep the stress margins, and ends with a message.
[[design]]
name = "sigma_missed_after_the_search"
edits = [["sigma_max_mv = 12", "sigma_max_mv = 3"], ["unit_w_min_um = 1.0", "unit_w_min_um = 3.9"]]
says = ["[divider] no unit from 3.9 um to 4 um wide meets both tap_delay_max_ns = 18 and sigma_max_mv = 3, over 2 widths for each of 3 unit counts"]
progress = 6

[[design]]
name = "segments_crossed"
edits = [["segments_min = 5", "segments_min = 9"], ["segments_max = 9", "segments_max = 5"]]
says = ["[divider] segments_min = 9 is above segments_max = 5"]

[[design]]
name = "segments_just_crossed"
edits = [["segments_min = 5", "segments_min = 8"], ["segments_max = 9", "segments_max = 7"]]
says = ["[divider] segments_min = 8 is above segments_max = 7"]

# Equal segment counts that leave no unit count near the threshold
[[design]]
name = "segments_hold_no_threshold"
edits = [["segments_min = 5", "segments_min = 6"], ["segments_max = 9", "segments_max = 6"]]
says = ["[divider] no unit counts hold threshold_mv = 700 within threshold_tolerance_mv = 5 for segments_min = 6 to segments_max = 6"]

[[design]]
name = "unit_widths_crossed"
old = "unit_w_max_um = 4.0"
new = "unit_w_max_um = 0.9"
says = ["[divider] unit_w_min_um = 1 is above unit_w_max_um = 0.9"]

[[design]]
name = "k_and_a_fill_the_tap"
old = "k = 0.12"
new = "k = 0.6625"
says = ["[divider] k + a = 1 must be below 1, or arm B has no conductance left"]

[[design]]
name = "unknown_delay_corner"
old = "delay_corner = \"ss_hot\""
new = "delay_corner = \"hot\""
says = ["[divider] delay_corner = 'hot' is none of the specification's corners (ff_cold, fs_hot, sf_cold, ss_hot, tt)"]

[[design]]
name = "unknown_body_scheme"
old = "body_scheme = \"islands\""
new = "body_scheme = \"isles\""
says = ["[divider] body_scheme = 'isles' is none of substrate, islands"]

[[design]]
name = "stage_spread_negative"
block = "input-stage"
old = "spread_target_pct = 20.0"
new = "spread_target_pct = -20.0"
says = ["[input_stage] spread_target_pct = -20 must be above 0"]

[[design]]
name = "stage_beta_ratio_just_past"
block = "input-stage"
old = "beta_ratio = 4"
new = "beta_ratio = 1"
says = ["[input_stage] beta_ratio = 1 must be at least 2"]

[[design]]
name = "stage_negative_gm_id"
block = "input-stage"
old = "pair_gm_id = [18.0, 20.0, 22.0]"
new = "pair_gm_id = [-18.0, 20.0, 22.0]"
says = ["[input_stage] pair_gm_id = [-18, 20, 22] must be above 0"]

# The NMOS tables start at 0.45 um.
[[design]]
name = "stage_pair_shorter_than_the_tables"
block = "input-stage"
old = "pair_l_um = 1.0"
new = "pair_l_um = 0.44"
says = ["[input_stage] pair_l_um = 0.44 is outside the tables' lengths for sg13_hv_nmos (0.45 to 10 um)"]

[[design]]
name = "stage_untabled_finger"
block = "input-stage"
old = "finger_um = 5.0"
new = "finger_um = 3.0"
says = ["[input_stage] finger_um = 3 is no tabled finger width (1, 2, 5, 10 um)"]

# With the committed record's divider, gm/ID 20 alone reaches 17.94 % at fs_hot, as bierail size input-stage
# prints it.
[[design]]
name = "stage_spread_missed_after_the_search"
block = "input-stage"
edits = [["pair_gm_id = [18.0, 20.0, 22.0]", "pair_gm_id = [20.0]"], ["spread_target_pct = 20.0", "spread_target_pct = 17.9"]]
says = ["[input_stage] no choice holds the gm spread at spread_target_pct = 17.9: the best is 17.9 % at gm/ID 20 and ratio 1"]
progress = 1

# Edits that stay inside every new design limit and must size the committed divider
[[design_inside]]
name = "segments_equal"
edits = [["segments_min = 5", "segments_min = 7"], ["segments_max = 9", "segments_max = 7"]]

# Values of the committed sizing record, each refused by bierail netlist, which keeps the earlier netlists
[[record]]
name = "unit_width_a_word"
key = "divider.unit.w_um"
value = "wide"
says = ["canrx_divider: divider.unit.w_um = \"wide\" is not a positive number"]

[[record]]
name = "unit_length_nan"
key = "divider.unit.l_um"
value = nan
says = ["canrx_divider: divider.unit.l_um = NaN is not a positive number"]

[[record]]
name = "no_top_segments"
key = "divider.arms.T.series"
value = 0
says = ["canrx_divider: divider.arms.T.series = 0 is not a positive whole number"]

[[record]]
name = "half_a_segment"
key = "divider.arms.T.series"
value = 7.5
says = ["canrx_divider: divider.arms.T.series = 7.5 is not a positive whole number"]

[[record]]
name = "fingers_as_text"
key = "input_stage.devices.pair_p.fingers"
value = "26"
says = ["canrx_bias: input_stage.devices.pair_p.fingers = \"26\" is not a positive whole number"]

[[record]]
name = "negative_bias_resistor"
key = "input_stage.resistor.l_um"
value = -10.0
says = ["canrx_bias: input_stage.resistor.l_um = -10.0 is not a positive number"]

[[record]]
name = "model_as_a_number"
key = "input_stage.devices.pair_n.model"
value = 5
says = ["canrx_bias: input_stage.devices.pair_n.model = 5 is not a name"]

# Netlists whose subcircuit has ports other than the cell's, each a text replaced throughout the committed
# netlist, which bierail layout refuses before KLayout starts
[[ports]]
name = "inh_renamed_inp"
cell = "canrx_divider"
old = "INH"
new = "INP"
says = ["canrx_divider: INP is no port of the cell, INH is missing (the cell's ports are CANH CANL INH INL VREFP VSS)"]

[[ports]]
name = "canh_renamed_bush"
cell = "canrx_divider"
old = "CANH"
new = "BUSH"
says = ["canrx_divider: BUSH is no port of the cell, CANH is missing"]

[[ports]]
name = "pins_swapped"
cell = "canrx_divider"
old = ".subckt canrx_divider CANH CANL"
new = ".subckt canrx_divider CANL CANH"
says = ["canrx_divider: the ports are in another order (the cell's ports are CANH CANL INH INL VREFP VSS)"]

[[ports]]
name = "switch_gate_renamed"
cell = "canrx_input_stage"
old = "VSW"
new = "VSWITCH"
says = ["canrx_input_stage: VSWITCH is no port of the cell, VSW is missing"]

[[ports]]
name = "bias_port_added"
cell = "canrx_bias"
old = ".subckt canrx_bias VDD VSS VBN VBP VCN VCP VSW"
new = ".subckt canrx_bias VDD VSS VBN VBP VCN VCP VSW VREF"
says = ["canrx_bias: VREF is no port of the cell (the cell's ports are VDD VSS VBN VBP VCN VCP VSW)"]

# Lookups refused before any table is read
[[lookup]]
name = "negative_length"
args = ["--length", "-1"]
says = ["lookup: --length -1 must be above 0"]

[[lookup]]
name = "zero_width"
args = ["--width", "0"]
says = ["lookup: --width 0 must be above 0"]

[[lookup]]
name = "nan_temperature"
args = ["--temp", "nan"]
says = ["lookup: --temp nan is not a finite number"]

[[lookup]]
name = "negative_vsb"
args = ["--vsb", "-0.1"]
says = ["lookup: --vsb -0.1 must be at least 0"]

[[lookup]]
name = "infinite_vds"
args = ["--vds", "inf"]
says = ["lookup: --vds inf is not a finite number"]

[[lookup]]
name = "negative_gm_id"
args = ["--gm-id", "10", "-5"]
says = ["lookup: --gm-id -5 must be above 0"]

[[lookup]]
name = "nan_vgs"
args = ["--vgs", "nan"]
says = ["lookup: --vgs nan is not a finite number"]

# Commands whose output folder cannot be written. FOLDER stands for the folder, which holds an earlier file of the
# name given, and RECORD for a copy of the committed record.
[[read_only]]
name = "size_divider"
args = ["size", "divider", "--record", "FOLDER/canrx.sizing.json"]
earlier = "canrx.sizing.json"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "size_input_stage"
args = ["size", "input-stage", "--record", "FOLDER/canrx.sizing.json"]
earlier = "canrx.sizing.json"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "netlist"
args = ["netlist", "--record", "RECORD", "--out", "FOLDER"]
earlier = "canrx_divider.spice"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "layout"
args = ["layout", "canrx_divider", "--out", "FOLDER"]
earlier = "canrx_divider.gds"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "layout_into_a_new_folder"
args = ["layout", "canrx_divider", "--out", "FOLDER/gds"]
earlier = "canrx_divider.gds"
says = ["FOLDER/gds: the output folder cannot be made in FOLDER (Permission denied)"]

[[read_only]]
name = "tables"
args = ["tables", "--corners", "tt", "--out", "FOLDER"]
earlier = "sg13_hv_nmos_tt.npz"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "verify"
args = ["verify", "--pairs", "--out", "FOLDER"]
earlier = "verify.log"
says = ["FOLDER: the output folder is not writable (Permission denied)"]

[[read_only]]
name = "extracted"
args = ["extracted", "canrx_divider", "--out", "FOLDER"]
earlier = "canrx_divider.spice"
says = ["FOLDER: the output folder is not writable (Permission denied)"]
