* stress case: the string beside an input stage without its bias
.include stress_string.spice
.include stress_lone_stage.spice
