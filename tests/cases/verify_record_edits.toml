# Edits of the committed sizing record that verify must refuse, each at a path of keys, and the words it refuses with.
# An edit drops the last key or sets it to value.

[[edit]]
name = "no_input_stage"
path = ["input_stage"]
drop = true
says = "no input_stage"

[[edit]]
name = "no_predictions"
path = ["input_stage", "predictions"]
drop = true
says = "no input_stage.predictions"

[[edit]]
name = "no_ss_hot_points"
path = ["input_stage", "predictions", "points", "ss_hot"]
drop = true
says = "no predictions.points.ss_hot"

[[edit]]
name = "gm_as_text"
path = ["input_stage", "predictions", "points", "tt", "2.5", "gm_n_us"]
value = "42"
says = "not a number"

[[edit]]
name = "no_vgs_p"
path = ["input_stage", "predictions", "points", "tt", "2.5", "vgs_p_v"]
drop = true
says = "vgs_p_v is None"

[[edit]]
name = "bias_unit_nan"
path = ["input_stage", "predictions", "bias_unit_ua", "tt"]
value = nan
says = "not a number"

[[edit]]
name = "no_switching_tap"
path = ["input_stage", "predictions", "switching_tap_v"]
drop = true
says = "no predictions.switching_tap_v"

[[edit]]
name = "no_sf_cold_switching_tap"
path = ["input_stage", "predictions", "switching_tap_v", "sf_cold"]
drop = true
says = "switching_tap_v.sf_cold is None"

[[edit]]
name = "no_offset_sigma"
path = ["input_stage", "predictions", "offset_sigma_mv"]
drop = true
says = "no predictions.offset_sigma_mv"

[[edit]]
name = "width_as_boolean"
path = ["input_stage", "devices", "pair_n", "w_um"]
value = true
says = "not a number"

[[edit]]
name = "predictions_as_list"
path = ["input_stage", "predictions"]
value = [1, 2]
says = "no input_stage.predictions"

[[edit]]
name = "no_fs_hot_total"
path = ["input_stage", "predictions", "currents_ua", "fs_hot", "total"]
drop = true
says = "fs_hot.total is None"

[[edit]]
name = "startup_as_text"
path = ["input_stage", "predictions", "currents_ua", "tt", "startup"]
value = "2"
says = "tt.startup is '2'"
