kind = "models"

[[spec]]
name = "startup"
figure = "startup.bias_us"
max = 50
unit = "us"

[[spec]]
name = "tia_stability"
figure = "loops.tia_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "iq_mismatch"
figure = "loops.iq_pct"
min = -0.5
max = 0.5
samples = 30
stretch = true
