kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "offset"
figure = "pair.offset_mv"
max = 0.5

[[spec]]
name = "offset_mc"
figure = "pair.offset_mv"
max = 3.0
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "ratio_mc"
figure = "caps.ratio_error_pct"
max = 0.25
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "ratio_budget"
figure = "caps.ratio_error_pct"
max = 0.02
stretch = true
