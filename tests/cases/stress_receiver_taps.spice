* stress case: the committed bias and input stage beside the string, which has no INH or INL for them
.include stress_string.spice
.include ../../cells/canrx_bias.spice
.include ../../cells/canrx_input_stage.spice
