name = "spiral_din_below_zero"
kind = "spiral"
s = 5.0
w = 5.0
dout = 49.995
n = 3
