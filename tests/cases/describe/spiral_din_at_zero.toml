name = "spiral_din_at_zero"
kind = "spiral"
s = 5.0
w = 5.0
dout = 50.0
n = 3
