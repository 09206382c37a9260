# Latch and output predictions at the edges of the sizing's refusals, each with the message it must give

# hysteresis against the specification's 25 mV to 150 mV
[[hysteresis]]
name = "just_inside_low"
values = {tt = 25.01, ss_hot = 60.0}
says = ""

[[hysteresis]]
name = "just_past_low"
values = {tt = 24.99, ss_hot = 60.0}
says = "hysteresis 25.0 mV at tt, 2.5 V, outside 25 mV to 150 mV"

[[hysteresis]]
name = "just_past_high_second_corner"
values = {tt = 60.0, ss_hot = 150.01}
says = "hysteresis 150.0 mV at ss_hot, 2.5 V, outside 25 mV to 150 mV"

[[hysteresis]]
name = "just_inside_high"
values = {tt = 60.0, ss_hot = 149.99}
says = ""

# core current against the specification's 150 uA
[[current]]
name = "just_inside"
values = {tt = 149.9, ss_hot = 120.0}
says = ""

[[current]]
name = "just_past"
values = {tt = 120.0, ss_hot = 150.1}
says = "core current 150.1 uA at ss_hot, above 150 uA"

# delay from the bus, taps included, against the specification's 80 ns
[[delay]]
name = "just_inside"
taps = 15.0
from_taps = 64.9
says = ""

[[delay]]
name = "just_past"
taps = 15.0
from_taps = 65.1
says = "recessive delay 80.1 ns at tt, 2.5 V, with 15.0 ns of it in the taps, leaves no margin to 80 ns"
