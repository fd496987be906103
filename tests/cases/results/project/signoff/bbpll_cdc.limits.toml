# ----------------------------------------------------------------------
# bbpll_cdc.limits.toml: a hand-made configuration for the results tests
# ----------------------------------------------------------------------
kind = "models"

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
name = "power"
figure = "cdc.power_uw"
max = 2.5
unit = "uW"
about = "transistors: power"
corners = ["tt"]
reason = "stated at tt"

[[spec]]
name = "rise"
figure = "cdc.rise_min"
min = 1
unit = "counts of 128"
about = "transistors: least rise"
at = {temp = [0, 70]}

[[spec]]
name = "supply"
figure = "periods.supply_shift_pct"
max = 1
unit = "% FS"
about = "transistors: supply shift"
at = {temp = [0, 70]}

[[spec]]
name = "mismatch"
figure = "match.mismatch_pct"
max = 2
unit = "%"
about = "transistors, mismatch: sigma"
samples = 3
statistic = "sigma"

[[spec]]
name = "enob"
figure = "model.enob_bits"
min = 8
unit = "bits"
about = "model: ENOB"

[[spec]]
name = "enob_stretch"
figure = "model.enob_bits"
min = 10
unit = "bits"
about = "model: as enob"
stretch = true

[[spec]]
name = "decim_bench"
figure = "decim.failures"
max = 0
unit = "words"
about = "logic: words off"
corners = ["tt"]
reason = "RTL simulation has no analog corner"
