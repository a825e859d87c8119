include = "signoff/nosuch.limits.toml"
