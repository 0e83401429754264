include = "signoff/nonquil.limits.toml"
name = "nonquil"

[[bench]]
name = "function"

[[bench]]
name = "noise"

[[bench]]
name = "openloop"

[[bench]]
name = "loop"

[[bench]]
name = "settle"

[[bench]]
name = "wakeup"

[[bench]]
name = "offset"

[[bench]]
name = "supply"

[[bench]]
name = "powerdown"

[[bench]]
name = "psrr"
