# Changes to the hand-made verify run
#
# Each case changes tests/cases/verify_run.json and judges it against tests/cases/verify_record.json. The run
# holds every judged figure at its prediction, except the gm of the NMOS pair and the summed gm where a pair
# is off and still draws a little. A change scales (times) or shifts (plus) one figure at every corner and point,
# or at the one corner and point (an index into the ascending common mode) that it names, or drops the figure.
# The key offsets_v changes the offset copies at tt. fails lists exactly the figures that must fail, says text
# that one of the failure lines must hold, and error the message of a run that can't be judged.

[[case]]
name = "at_the_predictions"
fails = []

[[case]]
name = "at_the_predictions_extracted"
extracted = true
fails = []

[[case]]
name = "at_the_predictions_pairs_alone"
pairs = true
fails = []

# pair current
[[case]]
name = "pair_current_just_inside_above"
changes = [{key = "ids_p", point = 1, times = 1.1499}]
fails = []

[[case]]
name = "pair_current_just_past_above"
changes = [{key = "ids_p", point = 1, times = 1.1501}]
fails = ["PMOS pair current"]
says = ["failed: PMOS pair current, 2 of 5 points past 15 %, farthest x1.150 at ss_hot 2.5 V"]

[[case]]
name = "pair_current_just_inside_below"
changes = [{key = "ids_n", point = 1, times = 0.8501}]
fails = []

[[case]]
name = "pair_current_just_past_below"
changes = [{key = "ids_n", point = 1, times = 0.8499}]
fails = ["NMOS pair current"]
says = ["failed: NMOS pair current, 2 of 4 points past 15 %, farthest x0.850"]

# each pair's gm and VGS
[[case]]
name = "pair_gm_just_inside_above"
changes = [{key = "gm_n", point = 1, times = 1.0999}]
fails = []

[[case]]
name = "pair_gm_just_past_above"
changes = [{key = "gm_n", point = 1, times = 1.1001}]
fails = ["NMOS pair gm"]

[[case]]
name = "pair_gm_just_inside_below"
changes = [{key = "gm_p", point = 1, times = 0.9001}]
fails = []

[[case]]
name = "pair_gm_just_past_below"
changes = [{key = "gm_p", point = 1, times = 0.8999}]
fails = ["PMOS pair gm"]

[[case]]
name = "pair_vgs_just_inside_above"
changes = [{key = "vgs_n", point = 1, plus = 0.0079}]
fails = []

[[case]]
name = "pair_vgs_just_past_above"
changes = [{key = "vgs_n", point = 1, plus = 0.0081}]
fails = ["NMOS pair VGS"]

[[case]]
name = "pair_vgs_just_inside_below"
changes = [{key = "vgs_p", point = 1, plus = -0.0079}]
fails = []

[[case]]
name = "pair_vgs_just_past_below"
changes = [{key = "vgs_p", point = 1, plus = -0.0081}]
fails = ["PMOS pair VGS"]

# summed gm at the outputs
[[case]]
name = "output_gm_just_inside_above"
changes = [{key = "gm_out", point = 1, times = 1.0999}]
fails = []

[[case]]
name = "output_gm_just_past_above"
changes = [{key = "gm_out", point = 1, times = 1.1001}]
fails = ["summed gm at the outputs"]

[[case]]
name = "output_gm_just_inside_below"
changes = [{key = "gm_out", point = 1, times = 0.9001}]
fails = []

[[case]]
name = "output_gm_just_past_below"
changes = [{key = "gm_out", point = 1, times = 0.8999}]
fails = ["summed gm at the outputs"]

# core current, largest over the common mode
[[case]]
name = "core_current_just_inside_above"
changes = [{key = "i_vdd", times = 1.0999}]
fails = []

[[case]]
name = "core_current_just_past_above"
changes = [{key = "i_vdd", times = 1.1001}]
fails = ["core current from VDD, largest"]
says = ["failed: core current from VDD, largest, 2 of 2 points past 10 %"]

[[case]]
name = "core_current_just_inside_below"
changes = [{key = "i_vdd", times = 0.9001}]
fails = []

[[case]]
name = "core_current_just_past_below"
changes = [{key = "i_vdd", times = 0.8999}]
fails = ["core current from VDD, largest"]

[[case]]
name = "core_current_twice"
changes = [{key = "i_vdd", times = 2.0}]
fails = ["core current from VDD, largest"]
says = ["failed: core current from VDD, largest, 2 of 2 points past 10 %, farthest x2.000"]

[[case]]
name = "core_current_twice_extracted"
extracted = true
changes = [{key = "i_vdd", times = 2.0}]
fails = ["core current from VDD, largest"]

[[case]]
name = "core_current_just_past_below_extracted"
extracted = true
changes = [{key = "i_vdd", corner = "tt", times = 0.8999}]
fails = ["core current from VDD, largest"]
says = ["failed: core current from VDD, largest, 1 of 2 points past 10 %, farthest x0.900 at tt"]

[[case]]
name = "core_current_largest_at_the_lowest_tap"
changes = [{key = "i_vdd", corner = "tt", point = 0, times = 1.12}, {key = "i_vdd", corner = "tt", point = 2, times = 1.05}]
fails = ["core current from VDD, largest"]
says = ["farthest x1.120 at tt"]

[[case]]
name = "core_current_largest_at_the_highest_tap"
changes = [{key = "i_vdd", corner = "tt", point = 0, times = 1.05}, {key = "i_vdd", corner = "tt", point = 2, times = 1.12}]
fails = ["core current from VDD, largest"]
says = ["farthest x1.120 at tt"]

# bias current, XMB1
[[case]]
name = "bias_current_just_inside_above"
changes = [{key = "ids_bias", times = 1.1199}]
fails = []

[[case]]
name = "bias_current_just_past_above"
changes = [{key = "ids_bias", times = 1.1201}]
fails = ["bias current, XMB1"]
says = ["failed: bias current, XMB1, 2 of 2 points past 12 %"]

[[case]]
name = "bias_current_just_inside_below"
changes = [{key = "ids_bias", times = 0.8801}]
fails = []

[[case]]
name = "bias_current_just_past_below"
changes = [{key = "ids_bias", times = 0.8799}]
fails = ["bias current, XMB1"]

[[case]]
name = "bias_current_half"
changes = [{key = "ids_bias", times = 0.5}]
fails = ["bias current, XMB1"]
says = ["failed: bias current, XMB1, 2 of 2 points past 12 %, farthest x0.500"]

[[case]]
name = "bias_current_farthest_low_first"
changes = [{key = "ids_bias", corner = "tt", point = 0, times = 0.95}, {key = "ids_bias", corner = "tt", point = 2, times = 1.13}]
fails = ["bias current, XMB1"]
says = ["failed: bias current, XMB1, 1 of 2 points past 12 %, farthest x1.130 at tt"]

[[case]]
name = "bias_current_farthest_high_first"
changes = [{key = "ids_bias", corner = "tt", point = 0, times = 1.13}, {key = "ids_bias", corner = "tt", point = 2, times = 0.95}]
fails = ["bias current, XMB1"]
says = ["failed: bias current, XMB1, 1 of 2 points past 12 %, farthest x1.130 at tt"]

[[case]]
name = "bias_current_not_read_extracted"
extracted = true
changes = [{key = "ids_bias", drop = true}, {key = "ids_startup", drop = true}, {key = "ids_p", drop = true}]
fails = []

# start-up stack current, XMS1A
[[case]]
name = "startup_current_just_inside_above"
changes = [{key = "ids_startup", times = 1.1499}]
fails = []

[[case]]
name = "startup_current_just_past_above"
changes = [{key = "ids_startup", times = 1.1501}]
fails = ["start-up stack current, XMS1A"]
says = ["failed: start-up stack current, XMS1A, 2 of 2 points past 15 %"]

[[case]]
name = "startup_current_twice"
changes = [{key = "ids_startup", times = 2.0}]
fails = ["start-up stack current, XMS1A"]
says = ["farthest x2.000"]

[[case]]
name = "startup_current_just_inside_below"
changes = [{key = "ids_startup", times = 0.8501}]
fails = []

[[case]]
name = "startup_current_just_past_below"
changes = [{key = "ids_startup", times = 0.8499}]
fails = ["start-up stack current, XMS1A"]

# tap capacitance, from the gate admittance
[[case]]
name = "tap_capacitance_just_inside_above"
changes = [{key = "y_imag", times = 1.1499}]
fails = []

[[case]]
name = "tap_capacitance_just_past_above"
changes = [{key = "y_imag", times = 1.1501}]
fails = ["tap capacitance, largest"]
says = ["failed: tap capacitance, largest, 2 of 2 points past 15 %"]

[[case]]
name = "tap_capacitance_just_inside_below"
changes = [{key = "y_imag", times = 0.8501}]
fails = []

[[case]]
name = "tap_capacitance_just_past_below"
changes = [{key = "y_imag", times = 0.8499}]
fails = ["tap capacitance, largest"]

[[case]]
name = "tap_capacitance_twice"
changes = [{key = "y_imag", times = 2.0}]
fails = ["tap capacitance, largest"]
says = ["failed: tap capacitance, largest, 2 of 2 points past 15 %, farthest x2.000"]

[[case]]
name = "tap_capacitance_half"
changes = [{key = "y_imag", times = 0.5}]
fails = ["tap capacitance, largest"]
says = ["failed: tap capacitance, largest, 2 of 2 points past 15 %, farthest x0.500"]

[[case]]
name = "tap_capacitance_twice_extracted"
extracted = true
changes = [{key = "y_imag", times = 2.0}]
fails = ["tap capacitance, largest"]

[[case]]
name = "tap_admittance_not_a_number"
changes = [{key = "y_imag", corner = "tt", point = 1, times = nan}]
error = "tt: the tap admittance at 1e\\+06 Hz is not capacitive"

# switch reference VSW
[[case]]
name = "switch_reference_just_inside_above"
changes = [{key = "v_switch", plus = 0.0049}]
fails = []

[[case]]
name = "switch_reference_just_past_above"
changes = [{key = "v_switch", plus = 0.0051}]
fails = ["switch reference VSW"]
says = ["failed: switch reference VSW, 2 of 2 points past 5 mV, farthest +5.1 mV"]

[[case]]
name = "switch_reference_just_inside_below"
changes = [{key = "v_switch", plus = -0.0049}]
fails = []

[[case]]
name = "switch_reference_just_past_below"
changes = [{key = "v_switch", plus = -0.0051}]
fails = ["switch reference VSW"]

[[case]]
name = "switch_reference_a_volt_high"
changes = [{key = "v_switch", plus = 1.0}]
fails = ["switch reference VSW"]
says = ["failed: switch reference VSW, 2 of 2 points past 5 mV, farthest +1000.0 mV"]

[[case]]
name = "switch_reference_a_volt_high_extracted"
extracted = true
changes = [{key = "v_switch", plus = 1.0}]
fails = ["switch reference VSW"]

[[case]]
name = "switch_reference_off_at_one_tap"
changes = [{key = "v_switch", corner = "tt", point = 2, plus = 0.0051}]
fails = ["switch reference VSW"]
says = ["failed: switch reference VSW, 1 of 2 points past 5 mV, farthest +5.1 mV at tt"]

# switching tap against the record's switching_tap_v
[[case]]
name = "switching_tap_just_inside_above"
changes = [{key = "tap_switch", plus = 0.0099}]
fails = []

[[case]]
name = "switching_tap_just_past_above"
changes = [{key = "tap_switch", plus = 0.0101}]
fails = ["tap where XMSW takes half the tail"]
says = ["failed: tap where XMSW takes half the tail, 2 of 2 points past 10 mV"]

[[case]]
name = "switching_tap_just_inside_below"
changes = [{key = "tap_switch", plus = -0.0099}]
fails = []

[[case]]
name = "switching_tap_just_past_below"
changes = [{key = "tap_switch", plus = -0.0101}]
fails = ["tap where XMSW takes half the tail"]

[[case]]
name = "switching_tap_missing"
changes = [{key = "tap_switch", corner = "ss_hot", drop = true}]
error = "ss_hot run: no tap_switch"

# offset at tt: the mean's bound is four standard errors, 4 mV and 6 mV for four copies of 2 mV and 3 mV
[[case]]
name = "offset_mean_just_inside_above"
changes = [{key = "offsets_v", point = 0, plus = 0.00399}]
fails = []

[[case]]
name = "offset_mean_just_past_above"
changes = [{key = "offsets_v", point = 0, plus = 0.00401}]
fails = ["offset mean"]
says = ["failed: offset mean, 1 of 3 points past 4 mV, farthest +4.0 mV at tt -2 V"]

[[case]]
name = "offset_mean_just_inside_below"
changes = [{key = "offsets_v", point = 2, plus = -0.00599}]
fails = []

[[case]]
name = "offset_mean_just_past_below"
changes = [{key = "offsets_v", point = 2, plus = -0.00601}]
fails = ["offset mean"]
says = ["failed: offset mean, 1 of 3 points past 6 mV, farthest -6.0 mV at tt 7 V"]

[[case]]
name = "offset_sigma_just_past_above"
changes = [{key = "offsets_v", times = 1.2001}]
fails = ["offset sigma"]

[[case]]
name = "offset_sigma_just_inside_below"
changes = [{key = "offsets_v", times = 0.8001}]
fails = []

# gm signs: OUTH falls as INH rises, and PSP gives each pair device a positive gm
[[case]]
name = "output_gm_of_the_wrong_sign"
changes = [{key = "gm_out", times = -1.0}]
fails = ["summed gm at the outputs"]
says = ["failed: summed gm at the outputs, 6 of 6 points past 10 %, 6 of the wrong sign, farthest x-1.000"]

[[case]]
name = "output_gm_of_the_wrong_sign_extracted"
extracted = true
changes = [{key = "gm_out", times = -1.0}]
fails = ["summed gm at the outputs"]
says = ["6 of the wrong sign"]

[[case]]
name = "pmos_gm_of_the_wrong_sign"
changes = [{key = "gm_p", times = -1.0}]
fails = ["PMOS pair gm", "summed gm"]
says = ["failed: PMOS pair gm, 4 of 4 points past 10 %, 4 of the wrong sign, farthest x-1.000",
        "failed: summed gm, 4 of 6 points past 10 %, 4 of the wrong sign"]

[[case]]
name = "nmos_gm_of_the_wrong_sign_pairs_alone"
pairs = true
changes = [{key = "gm_n", times = -1.0}]
fails = ["NMOS pair gm"]
says = ["failed: NMOS pair gm, 4 of 4 points past 10 %, 4 of the wrong sign, farthest x-1.000"]

# a pair on in only one of the record and the run
[[case]]
name = "both_pairs_at_zero_at_tt"
changes = [{key = "ids_p", corner = "tt", times = 0.0}, {key = "ids_n", corner = "tt", times = 0.0},
           {key = "gm_p", corner = "tt", times = 0.0}, {key = "gm_n", corner = "tt", times = 0.0}]
fails = ["PMOS pair current", "PMOS pair gm", "NMOS pair current", "NMOS pair gm", "summed gm"]
says = ["failed: PMOS pair current, 2 of 5 points past 15 %, 2 off in ngspice, on in the record, farthest x0.000 at tt -2 V",
        "failed: NMOS pair current, 2 of 4 points past 15 %, 2 off in ngspice, on in the record",
        "failed: PMOS pair gm, 2 of 4 points past 10 %, 2 off in ngspice, on in the record",
        "failed: summed gm, 3 of 6 points past 10 %"]

[[case]]
name = "both_pairs_at_zero_at_tt_pairs_alone"
pairs = true
changes = [{key = "ids_p", corner = "tt", times = 0.0}, {key = "ids_n", corner = "tt", times = 0.0},
           {key = "gm_p", corner = "tt", times = 0.0}, {key = "gm_n", corner = "tt", times = 0.0}]
fails = ["PMOS pair current", "PMOS pair gm", "NMOS pair current", "NMOS pair gm"]

[[case]]
name = "pair_off_in_the_run_alone"
changes = [{key = "ids_n", corner = "tt", point = 1, times = 0.001}]
fails = ["NMOS pair current"]
says = ["failed: NMOS pair current, 1 of 4 points past 15 %, 1 off in ngspice, on in the record, farthest x0.001 at tt 2.5 V"]

[[case]]
name = "pair_on_in_the_run_alone"
changes = [{key = "ids_n", corner = "tt", point = 0, plus = 5e-07}]
fails = ["NMOS pair current"]
says = ["failed: NMOS pair current, 1 of 5 points past 15 %, 1 on in ngspice, off in the record"]

# The record puts the PMOS pair at tt, 7 V just under 1 % of its full current and the run just over. The two
# currents agree within 2 %, so the pair is judged and passes.
[[case]]
name = "pair_across_the_off_line_with_agreeing_currents"
changes = [{key = "ids_p", corner = "tt", point = 2, times = 1.0202}]
fails = []

# missing and garbled runs
[[case]]
name = "bias_current_missing"
changes = [{key = "ids_bias", corner = "tt", drop = true}]
error = "tt run: ids_bias holds None, not 3 points"

[[case]]
name = "output_gm_not_a_number"
changes = [{key = "gm_out", corner = "ss_hot", point = 2, times = nan}]
fails = ["summed gm at the outputs"]
says = ["failed: summed gm at the outputs, 1 of 6 points past 10 %"]

[[case]]
name = "pair_vgs_not_a_number"
pairs = true
changes = [{key = "vgs_p", corner = "tt", point = 0, times = nan}]
fails = ["PMOS pair VGS"]
