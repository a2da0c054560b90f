include = "signoff/primitives.limits.toml"

[library]
cells = []
