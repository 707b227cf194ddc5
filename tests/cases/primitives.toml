# Sizes built and signed off; signoff/primitives.toml lists the same cells.

canonical = { diffpair = "dpair_n_w5_l1_f8", mirror = "mirror_n_w2_l1_1to4", caparray = "caps_u62p5_8to16to8_i1", switch = "switch_wn36_wp72_l0p13" }

[[diffpair]]
type = "n"
w = 5.0
l = 1.0
fingers = 8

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

[[mirror]]
type = "n"
w = 2.0
l = 1.0
ratios = [1, 4]

[[mirror]]
type = "n"
w = 2.0
l = 1.0
ratios = [1, 1]

[[mirror]]
type = "p"
w = 2.0
l = 1.0
ratios = [1, 1]

[[mirror]]
type = "n"
w = 0.15
l = 0.13
ratios = [2, 3]

[[mirror]]
type = "p"
w = 10.0
l = 2.0
ratios = [1, 1, 1]

[[mirror]]
type = "n"
w = 10.0
l = 0.13
ratios = [1, 1, 1]

[[mirror]]
type = "p"
w = 0.15
l = 2.0
ratios = [1, 4]

[[mirror]]
type = "n"
w = 1.0
l = 0.5
ratios = [3, 5]

[[mirror]]
type = "p"
w = 4.0
l = 0.5
ratios = [2, 3]

[[mirror]]
type = "n"
w = 0.5
l = 2.0
ratios = [1, 2, 8]

[[guardring]]
type = "p"
width = 5.0
height = 5.0
ring = 0.5

[[guardring]]
type = "p"
width = 0.6
height = 0.6
ring = 0.3

[[guardring]]
type = "n"
width = 2.0
height = 2.0
ring = 0.3

[[guardring]]
type = "n"
width = 20.0
height = 4.0
ring = 1.0

[[guardring]]
type = "p"
width = 40.0
height = 30.0
ring = 2.0

[[caparray]]
counts = [8, 16, 8]
unit = 62.5
isolate = [1]

[[caparray]]
counts = [8, 16, 8]
unit = 62.5

[[caparray]]
counts = [1, 1]
unit = 62.5

[[caparray]]
counts = [1, 2]
unit = 62.5

[[caparray]]
counts = [3, 5]
unit = 30.0

[[caparray]]
counts = [4]
unit = 100.0

[[caparray]]
counts = [1]
unit = 14.0

[[caparray]]
counts = [1, 1]
unit = 1200.0

[[switch]]
wn = 36.0
wp = 72.0
l = 0.13

[[switch]]
wn = 0.3
wp = 0.3
l = 0.13

[[switch]]
wn = 2.0
wp = 5.0
l = 1.0

[[switch]]
wn = 6.0
wp = 12.0
l = 0.13

[[switch]]
wn = 6.0
wp = 12.0
l = 0.5

[[switch]]
wn = 12.0
wp = 5.0
l = 0.13

[[switch]]
wn = 36.0
wp = 72.0
l = 0.13
dummies = false

[[switch]]
wn = 12.0
wp = 24.0
l = 0.13
dummies = false

[[switch]]
wn = 0.3
wp = 0.3
l = 0.13
dummies = false

[[switch]]
wn = 2.0
wp = 5.0
l = 1.0
dummies = false
