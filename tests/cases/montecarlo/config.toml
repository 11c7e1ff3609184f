# two benches over mismatch, for tests/test_montecarlo_table.py
[[bench]]
name = "common_mode"
deck = "bench/common_mode.sp"

[[bench]]
name = "trim"
command = "python3 bench/trim.py"
minutes = 20

[[spec]]
name = "spread_cm_error"
figure = "common_mode.cm_error_mv"
max = 40
unit = "mV"
stretch = true
samples = 4

[[spec]]
name = "spread_ripple"
figure = "trim.ripple_db"
max = 0.55
unit = "dB"
stretch = true
samples = 3

[[spec]]
name = "spread_attenuation"
figure = "trim.attenuation_db"
min = 30
unit = "dB"
stretch = true
samples = 3

[[spec]]
name = "spread_trim_code"
figure = "trim.trim_code"
stretch = true
samples = 3
