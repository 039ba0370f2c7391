name = "cap_rows_odd"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 6
columns = 6
dummies = 1
guard = "substrate"
