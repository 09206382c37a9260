# Broken copies of the limits and design files for bierail size, and the words its refusal must hold. A copy is the
# committed file with old replaced by new once, with add put at its end, or cut before the first cut_at.

[[limits]]
name = "garbled"
old = "[[corner]]"
new = "[[corner"
says = "unreadable"

[[limits]]
name = "nokit"
old = 'kit = "ihp-sg13g2"'
new = 'kit = "nokit"'
says = "nokit"

[[limits]]
name = "no_rows"
cut_at = "[[spec]]"
says = "garbled"

[[design]]
name = "garbled"
old = "margin_v = 0.3"
new = "margin_v = = 0.3"
says = "unreadable design file"

[[design]]
name = "unknown_key"
add = "margin_mv = 300\n"
says = "unknown keys ['margin_mv']"

[[design]]
name = "wrong_type"
old = "margin_v = 0.3"
new = 'margin_v = "0.3"'
says = "margin_v must be a float"
