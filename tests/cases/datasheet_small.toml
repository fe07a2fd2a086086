include = "tests/cases/datasheet_small.limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "noise"
command = "python3 benches/noise.py"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
