name = "spiral_w_under_tm2_a"
kind = "spiral"
s = 5.0
w = 1.995
dout = 100.0
n = 3
