# Edits of benches/gm.sp that move a point off the balance or off the specification's grid (refused, with the words
# of the log), and edits that stay just inside (inside, the spread printed)

[[refused]]
name = "taps_reversed"
old = "dc VTAP -0.5m 0.5m 1m"
new = "dc VTAP 0.5m -0.5m -1m"
says = "do not straddle the balance"

[[refused]]
name = "taps_10_uV_under"
old = "dc VTAP -0.5m 0.5m 1m"
new = "dc VTAP -0.51m -0.01m 0.5m"
says = "do not straddle the balance"

[[refused]]
name = "common_mode_10_uV_over"
old = "VCM 7 -2 -0.1"
new = "VCM 7.00001 -1.99999 -0.1"
says = "not the specification's point"

[[refused]]
name = "sweep_past_-2_V"
old = "VCM 7 -2 -0.1"
new = "VCM 7 -2.1 -0.1"
says = "184 points, 182 expected"

[[inside]]
name = "taps_10_uV_over"
old = "dc VTAP -0.5m 0.5m 1m"
new = "dc VTAP -0.49m 0.01m 0.5m"

[[inside]]
name = "common_mode_0.5_uV_over"
old = "VCM 7 -2 -0.1"
new = "VCM 7.0000005 -1.9999995 -0.1"
