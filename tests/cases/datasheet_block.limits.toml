# small case of the datasheet tests: one drawn block
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "block_gain"
about = "Block gain less its plan"
figure = "block.gain_error_db"
min = -0.5
max = 0.5
unit = "dB"
