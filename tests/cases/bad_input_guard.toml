# Edits of signoff/canrx.limits.toml that the guard on bad_inputs.toml must refuse, and the words it refuses with

[[edit]]
name = "unchanged"
old = 'kit = "ihp-sg13g2"'
new = 'kit = "ihp-sg13g2"'
says = "changes nothing"

[[edit]]
name = "not_found"
old = 'kit = "nokit"'
new = 'kit = "ihp-sg13g2"'
says = "finds nothing to replace"
