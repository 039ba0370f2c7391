name = "spiral_underpass_short"
kind = "spiral"
s = 5.0
w = 5.0
dout = 59.995
n = 3
