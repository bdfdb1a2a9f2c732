# Limits for a smoke run of the Monte Carlo study
# The rows keep the locked windows, at tt, 0 C and 1.5 V only, with two samples and a target of 2.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "gain"
figure = "bandpass.gain_db"
min = 30
max = 38
unit = "dB"
at = {temp = [0], vdd = [1.5]}

[[spec]]
name = "f_lp"
figure = "bandpass.f_lp_hz"
min = 5
max = 10
unit = "Hz"
at = {temp = [0], vdd = [1.5]}

[[spec]]
name = "f_hp"
figure = "bandpass.f_hp_hz"
min = 0.25
max = 1
unit = "Hz"
at = {temp = [0], vdd = [1.5]}

[[spec]]
name = "noise"
figure = "bandpass.noise_uv"
max = 15
unit = "uV"
at = {temp = [0], vdd = [1.5]}

[[spec]]
name = "idd"
figure = "bandpass.idd_na"
max = 250
unit = "nA"
at = {temp = [0], vdd = [1.5]}

[[spec]]
name = "mc_yield"
figure = "bandpass.rows_met"
min = 0.9
samples = 2
statistic = "mean"
corners = ["tt"]
at = {vdd = 1.5}

[[spec]]
name = "settle"
figure = "settle.error_mv"
min = -10
max = 10
unit = "mV"
at = {vin_step_mv = [-5, 5]}
