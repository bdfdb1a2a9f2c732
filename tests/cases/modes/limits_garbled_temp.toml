# A corner with a garbled temperature
[[corner]]
name = "ff_ll"
process = "ff"
res = "low"
cap = "low"
vdd = 1.8
temp = 70

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = "warm"

[[spec]]
name = "gain"
min = 30
at = {temp = [0, 70], vdd = [1.8, 1.5]}

[[spec]]
name = "idd"
max = 250
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "mc_yield"
min = 0.9
at = {vdd = 1.5}

[[spec]]
name = "settle"
min = -10
max = 10
at = {vin_step_mv = [-5, 5]}
