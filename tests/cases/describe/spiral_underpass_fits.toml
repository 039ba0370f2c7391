name = "spiral_underpass_fits"
kind = "spiral"
s = 5.0
w = 5.0
dout = 60.0
n = 3
