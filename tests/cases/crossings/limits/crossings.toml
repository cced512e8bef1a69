include = ["limits/project.toml"]

[[spec]]
name = "startup_hot"
figure = "startup.bias_us"
max = 20
unit = "us"
