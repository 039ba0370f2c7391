name = "spiral_n_quarter"
kind = "spiral"
s = 5.0
w = 5.0
dout = 100.0
n = 2.25
