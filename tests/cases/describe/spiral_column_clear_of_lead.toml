name = "spiral_column_clear_of_lead"
kind = "spiral"
s = 2.0
w = 15.0
dout = 79.0
n = 1
