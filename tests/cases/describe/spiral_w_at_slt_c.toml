name = "spiral_w_at_slt_c"
kind = "spiral"
s = 5.0
w = 30.0
dout = 300.0
n = 3
