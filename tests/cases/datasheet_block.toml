include = "tests/cases/datasheet_block.limits.toml"

[[bench]]
name = "block"
deck = "benches/biquad1.sp"
