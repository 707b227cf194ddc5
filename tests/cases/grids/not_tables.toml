switch = [36.0, 72.0]
