[[switch]
wn = 36.0
