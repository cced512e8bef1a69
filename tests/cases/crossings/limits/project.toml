include = "limits/locked.toml"
