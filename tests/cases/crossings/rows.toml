[[spec]]
name = "range_low"
figure = "line.fout_min_ghz"
max = 2.7
unit = "GHz"
about = "lowest output frequency reached by any band"

[[spec]]
name = "range_high"
figure = "line.fout_max_ghz"
min = 4.5
unit = "GHz"
about = "highest output frequency reached by any band"

[[spec]]
name = "range_high_model"
figure = "model.fout_max_ghz"
min = 4.5
unit = "GHz"
about = "highest output frequency reached by any band"
