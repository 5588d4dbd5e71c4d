include = "tests/cases/worst_limits.toml"
