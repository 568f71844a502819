# results_table tests: the project's own rows, hand-written
include = "signoff/lavssc.limits.toml"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt_025C_1v80"]

[[spec]]
name = "pump_mismatch"
figure = "pump.cp_mismatch_pct"
max = 2
unit = "%"
