# Edits of tests/cases/receiver_values.csv, each a threshold bench figure moved against
# tests/cases/receiver_record.json, and what verify must say of it

[[case]]
name = "as_predicted"
edits = []
says = []

[[case]]
name = "dominant_just_inside_above"
edits = [["vth_dominant", "tt vcm=2.5", "725.3"]]
says = []

[[case]]
name = "dominant_just_past_above"
edits = [["vth_dominant", "tt vcm=2.5", "725.5"]]
says = ["failed: dominant threshold, 1 of 4 points past 15 mV"]

[[case]]
name = "dominant_just_past_below"
edits = [["vth_dominant", "ss_hot vcm=-2", "665.7"]]
says = ["failed: dominant threshold, 1 of 4 points past 15 mV"]

[[case]]
name = "recessive_just_past_below"
edits = [["vth_recessive", "tt vcm=-2", "650.5"]]
says = ["failed: recessive threshold, 1 of 4 points past 15 mV"]

[[case]]
name = "recessive_just_inside_below"
edits = [["vth_recessive", "tt vcm=-2", "650.7"]]
says = []

[[case]]
name = "edges_swapped"
edits = [["vth_dominant", "tt vcm=2.5", "650.6"], ["vth_recessive", "tt vcm=2.5", "710.4"],
         ["hysteresis", "tt vcm=2.5", "-59.8"]]
says = ["failed: dominant threshold, 1 of 4 points past 15 mV", "failed: recessive threshold, 1 of 4 points past 15 mV",
        "failed: hysteresis, 1 of 4 points past 25 %, 1 of the wrong sign"]

[[case]]
name = "hysteresis_halved"
edits = [["hysteresis", "ss_hot vcm=-2", "43.5"]]
says = ["failed: hysteresis, 1 of 4 points past 25 %"]

[[case]]
name = "hysteresis_doubled"
edits = [["hysteresis", "tt vcm=-2", "137.8"]]
says = ["failed: hysteresis, 1 of 4 points past 25 %"]

[[case]]
name = "hysteresis_just_past_above"
edits = [["hysteresis", "tt vcm=-2", "86.2"]]
says = ["failed: hysteresis, 1 of 4 points past 25 %"]

[[case]]
name = "hysteresis_just_inside_above"
edits = [["hysteresis", "tt vcm=-2", "86.1"]]
says = []

[[case]]
name = "hysteresis_just_past_below"
edits = [["hysteresis", "ss_hot vcm=2.5", "56.0"]]
says = ["failed: hysteresis, 1 of 4 points past 25 %"]

[[case]]
name = "hysteresis_just_inside_below"
edits = [["hysteresis", "ss_hot vcm=2.5", "56.1"]]
says = []

[[case]]
name = "hysteresis_zero"
edits = [["hysteresis", "tt vcm=2.5", "0"]]
says = ["failed: hysteresis, 1 of 4 points past 25 %"]
