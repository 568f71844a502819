# results_table tests: a locked file's rows, hand-written (the project's own limits are in
# signoff/lavssc.limits.toml)
kind = "models"
kit = "sky130"

[[spec]]
name = "vco_fmin"
figure = "blocks.vco_fmin_ghz"
max = 2.34
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "blocks.band_overlap_pct"
min = 20
unit = "%"

[[spec]]
name = "loop_bw"
figure = "blocks.loop_bw_mhz"
min = 0.5
max = 2
unit = "MHz"

[[spec]]
name = "ssc_peak_drop"
figure = "blocks.ssc_peak_drop_db"
min = 9
unit = "dB"
stretch = true
