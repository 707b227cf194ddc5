# Sizes built and signed off; signoff/primitives.toml lists the same cells.

canonical = { diffpair = "dpair_n_w4_l1_f4" }

[[diffpair]]
type = "n"
w = 4.0
l = 1.0
fingers = 4

[[diffpair]]
type = "p"
w = 4.0
l = 1.0
fingers = 4

[[diffpair]]
type = "n"
w = 0.15
l = 0.13
fingers = 2

[[diffpair]]
type = "p"
w = 0.15
l = 0.13
fingers = 8

[[diffpair]]
type = "n"
w = 10.0
l = 2.0
fingers = 8

[[diffpair]]
type = "p"
w = 10.0
l = 0.5
fingers = 2

[[diffpair]]
type = "n"
w = 1.0
l = 0.5
fingers = 6

[[diffpair]]
type = "p"
w = 2.0
l = 2.0
fingers = 6

[[diffpair]]
type = "n"
w = 0.15
l = 2.0
fingers = 4

[[diffpair]]
type = "p"
w = 10.0
l = 0.13
fingers = 4

[[diffpair]]
type = "n"
w = 0.15
l = 0.13
fingers = 4
rows = 2

[[diffpair]]
type = "p"
w = 1.0
l = 0.5
fingers = 8
rows = 2

[[diffpair]]
type = "n"
w = 10.0
l = 2.0
fingers = 8
rows = 2
