# Sizing records whose input stage cannot give the divider its tap load, and the words the refusal must hold

[[record]]
name = "not_json"
text = '{not json'
says = "unreadable record"

[[record]]
name = "no_predictions"
text = '{"input_stage": {}}'
says = "tap_capacitance_ff is missing"

[[record]]
name = "capacitance_as_text"
text = '{"input_stage": {"predictions": {"tap_capacitance_ff": {"tt": "many"}}}}'
says = "not positive numbers"

[[record]]
name = "zero_capacitance"
text = '{"input_stage": {"predictions": {"tap_capacitance_ff": {"tt": 0.0}}}}'
says = "not positive numbers"

[[record]]
name = "no_corners"
text = '{"input_stage": {"predictions": {"tap_capacitance_ff": {}}}}'
says = "missing"
