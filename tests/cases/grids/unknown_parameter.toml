[[guardring]]
type = "p"
width = 5.0
height = 5.0
ring = 0.5
colour = "red"
