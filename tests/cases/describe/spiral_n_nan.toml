name = "spiral_n_nan"
kind = "spiral"
s = 5.0
w = 5.0
dout = 100.0
n = nan
