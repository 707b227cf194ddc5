[[switches]]
wn = 36.0
wp = 72.0
l = 0.13
