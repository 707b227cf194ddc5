# Two good entries around two that their generators refuse.

[[guardring]]
type = "n"
width = 2.0
height = 2.0
ring = 0.3

[[guardring]]
type = "p"
width = 0.5
height = 5.0
ring = 0.5

[[switch]]
wn = 1.89
wp = 3.0
l = 0.13

[[switch]]
wn = 2.0
wp = 5.0
l = 1.0
