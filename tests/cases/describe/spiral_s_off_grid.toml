name = "spiral_s_off_grid"
kind = "spiral"
s = 5.002
w = 5.0
dout = 100.0
n = 3
