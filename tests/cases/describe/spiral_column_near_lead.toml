name = "spiral_column_near_lead"
kind = "spiral"
s = 2.0
w = 15.0
dout = 78.995
n = 1
