name = "cap_unknown_key"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 8
c1_units = 16
columns = 6
dummies = 1
guard = "substrate"
