# ----------------------------------------------------------------------
# bbpll_cdc.toml: a hand-made configuration for the results tests
# ----------------------------------------------------------------------
include = "signoff/bbpll_cdc.limits.toml"

[[spec]]
name = "restart"
figure = "startup_dip.t_restart_us"
max = 100
unit = "us"
about = "transistors: restart"

[[cell]]
name = "lshift"
netlist = "spice/lshift.sp"

[[cell]]
name = "osc_pair"
layout = "build/layout/osc_pair.gds"
extracted = "build/layout/osc_pair_extracted.spice"

[[cell]]
name = "pd"
layout = "build/layout/pd.gds"

[[fault]]
name = "stage1_length"
patch = "tests/faults/stage1_length.patch"
fails = "spec:enob"
