name = "spiral_w_at_tm2_a"
kind = "spiral"
s = 5.0
w = 2.0
dout = 100.0
n = 3
