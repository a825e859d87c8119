include = "signoff/bbamp.limits.toml"
[[corner]
name = "tt"
