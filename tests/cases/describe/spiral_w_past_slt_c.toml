name = "spiral_w_past_slt_c"
kind = "spiral"
s = 5.0
w = 30.005
dout = 300.0
n = 3
