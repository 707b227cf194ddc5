# Entries whose sizes are a flag or text, which must be refused like any bad size.

[[diffpair]]
type = "n"
w = true
l = 1.0
fingers = 4

[[diffpair]]
type = "n"
w = 4.0
l = 1.0
fingers = 4
rows = true

[[mirror]]
type = "p"
w = "2"
l = 1.0
ratios = [1, 1]

[[guardring]]
type = "p"
width = 5.0
height = 5.0
ring = true
