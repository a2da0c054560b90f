include = "signoff/primitives.limits.toml"

[[bench]]
name = "res"
deck = "benches/res.sp"
