# Test configuration for the pending check
include = "tests/cases/pending/ubiety.limits.toml"

[[corner]]
name = "tt"
lib = ["liberty/ubiety_tt.lib"]

[library]
cells = ["INVx8_ASAP7_75t_SL"]

[[bench]]
name = "xtalk"
command = "python -m ubiety_pi.benches.xtalk"
cell = "INVx8_ASAP7_75t_SL"

[[spec]]
name = "xtalk_peak"
figure = "xtalk.peak_error_mv"
max = 10
