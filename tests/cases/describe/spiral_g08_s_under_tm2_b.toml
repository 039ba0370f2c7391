name = "spiral_g08_s_under_tm2_b"
kind = "spiral"
s = 1.5
w = 2.0
dout = 100.0
n = 3.0
