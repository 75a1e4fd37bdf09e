# Specification part of the test configuration
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[goal]]
figure = "kit_median_error_tt_constraints_pct"
max = 25
