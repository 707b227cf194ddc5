include = "signoff/demo.limits.toml"
