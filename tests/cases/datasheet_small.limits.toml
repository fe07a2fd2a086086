# small case of the datasheet tests: three corners, one row of each kind
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "gain"
about = "Gain at 1.36 kHz"
figure = "gain.gain_db"
min = -1.0
max = 1.0
unit = "dB"

[[spec]]
name = "noise"
about = "Input-referred noise"
figure = "noise.noise_uv"
max = 60.0
unit = "uV"

[[spec]]
name = "stability"
about = "Phase margin"
figure = "stability.pm_deg"
min = 60.0
unit = "deg"

[[spec]]
name = "rejection"
about = "Rejection at 600 Hz"
figure = "model.rejection_600_db"
min = 25.0
unit = "dB"

[[spec]]
name = "thd"
about = "THD at 300 mV peak"
figure = "thd.thd_db"
max = -55.0
unit = "dB"
corners = ["tt"]
reason = "stated at the typical corner"
stretch = true
