include = "signoff/bbamp.limits.toml"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
