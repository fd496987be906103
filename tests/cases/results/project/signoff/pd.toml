# ----------------------------------------------------------------------
# pd.toml: a hand-made configuration for the results tests
# ----------------------------------------------------------------------
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.9
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.8
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.0
temp = 70

[[spec]]
name = "pd_function"
figure = "pd_sample.errors"
max = 0
unit = "samples"
about = "extracted layout: errors"
