name = "spiral_s_under_tm2_b"
kind = "spiral"
s = 1.995
w = 5.0
dout = 100.0
n = 3
