include = "signoff/case.limits.toml"

[[cell]]
name = "bq_bias"

[[spec]]
name = "dynamic_range"
figure = "noise.dr_db"
stretch = true
min = 66
about = "Dynamic range"
