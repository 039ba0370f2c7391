name = "spiral_s_at_tm2_b"
kind = "spiral"
s = 2.0
w = 5.0
dout = 100.0
n = 3
