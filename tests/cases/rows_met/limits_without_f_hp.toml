# First stage of the 0.5-7 Hz bandpass filter: specification
kind = "analog"
kit = "sky130"

# Corners
# The corner frequencies follow gm/C, and gm follows the bias resistor, so each
# extreme takes the passives that move the corners the same way.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_hh"
process = "ss"
res = "high"
cap = "high"
vdd = 1.5
temp = 0

[[corner]]
name = "ff_ll"
process = "ff"
res = "low"
cap = "low"
vdd = 1.8
temp = 70



# Binding rows
[[spec]]
name = "gain"
figure = "bandpass.gain_db"
min = 30
max = 38
unit = "dB"
about = "midband gain from the sensor source to the output"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "f_lp"
figure = "bandpass.f_lp_hz"
min = 5
max = 10
unit = "Hz"
about = "upper -3 dB frequency"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "noise"
figure = "bandpass.noise_uv"
max = 15
unit = "uV"
about = "input-referred noise integrated from 0.5 to 7 Hz, rms"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "idd"
figure = "bandpass.idd_na"
max = 250
unit = "nA"
about = "supply current of the whole stage, bias included"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "mc_yield"
figure = "bandpass.rows_met"
min = 0.9
samples = 40
statistic = "mean"
corners = ["tt"]
reason = "the specification counts fixed-seed Monte Carlo samples at tt and 1.5 V only"
about = "share of samples that meet gain, f_lp and f_hp together"
at = {vdd = 1.5}

[[spec]]
name = "settle"
figure = "settle.error_mv"
min = -10
max = 10
unit = "mV"
about = "output minus its final value when the fast-settling count ends, with the sensor source stepping by -5 or +5 mV when the hold switch opens after en rises"
at = {vin_step_mv = [-5, 5]}

[[spec]]
name = "settle_time"
figure = "settle.count_end_ms"
max = 1000
unit = "ms"
about = "time from the rise of en, with the oscillator already running, to the end of the fast-settling count"

[[spec]]
name = "model_gain"
figure = "model.gain_err_pct"
min = -10
max = 10
unit = "%"
corners = ["tt"]
reason = "the behavioural model describes the typical corner only"
about = "Verilog-A model against the extracted netlist, midband gain"
at = {vdd = [1.5, 1.8]}

[[spec]]
name = "model_f_lp"
figure = "model.f_lp_err_pct"
min = -10
max = 10
unit = "%"
corners = ["tt"]
reason = "the behavioural model describes the typical corner only"
about = "Verilog-A model against the extracted netlist, upper -3 dB frequency"
at = {vdd = [1.5, 1.8]}

[[spec]]
name = "model_f_hp"
figure = "model.f_hp_err_pct"
min = -10
max = 10
unit = "%"
corners = ["tt"]
reason = "the behavioural model describes the typical corner only"
about = "Verilog-A model against the extracted netlist, lower -3 dB frequency"
at = {vdd = [1.5, 1.8]}

# Stretch rows
[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1
unit = "%"
stretch = true
about = "total harmonic distortion at a 1.5 mVpp input in the passband"

[[spec]]
name = "psrr"
figure = "bandpass.psrr_db"
min = 60
unit = "dB"
stretch = true
about = "midband gain from the sensor source over gain from the supply"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "area"
figure = "preamp.area_um2"
max = 400000
unit = "um2"
stretch = true
about = "bounding box of the laid-out stage"

[[spec]]
name = "idd_low"
figure = "bandpass.idd_na"
max = 120
unit = "nA"
stretch = true
about = "supply current at the level of the published 0.8 um preamplifier"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "noise_low"
figure = "bandpass.noise_uv"
max = 6
unit = "uV"
stretch = true
about = "input-referred noise at the level measured on the published 0.8 um preamplifier"
at = {temp = [0, 70], vdd = [1.5, 1.8]}

[[spec]]
name = "settle_fast"
figure = "settle.count_end_ms"
max = 250
unit = "ms"
stretch = true
about = "fast-settling count four times shorter than the binding row"
