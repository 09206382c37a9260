* stress case: the string beside an input stage and a bias that lacks ports the stage takes
.include stress_string.spice
.include stress_lone_stage.spice
.include stress_short_bias.spice
