# Points that one supply state's sweep visits, each an edit of the full grid of CANH and CANL from -3 V to 16 V in
# 0.5 V steps (pin volts), and what the stress bench's grid check says after "the STATE grid "

[[visits]]
name = "healthy"
state = "powered"
says = ""

[[visits]]
name = "missing"
state = "split_vdd"
drop = [[1.5, 7.0]]
says = "misses CANH 1.50 V, CANL 7.00 V"

[[visits]]
name = "missing_two"
state = "unpowered"
drop = [[16.0, 16.0], [-3.0, 16.0]]
says = "misses CANH -3.00 V, CANL 16.00 V and 1 more points"

[[visits]]
name = "repeated"
state = "unpowered"
add = [[16.0, -3.0]]
says = "visits CANH 16.00 V, CANL -3.00 V twice"

[[visits]]
name = "repeated_in_place_of_a_missing_one"
state = "split_vrefp"
drop = [[4.5, 4.0]]
add = [[4.0, 4.0]]
says = "visits CANH 4.00 V, CANL 4.00 V twice"

[[visits]]
name = "off_grid"
state = "powered"
drop = [[2.5, 2.5]]
add = [[2.5, 2.4]]
says = "visits CANH 2.5 V, CANL 2.4 V (point 1520), which lies off the grid"
