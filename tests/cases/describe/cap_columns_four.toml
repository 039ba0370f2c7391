name = "cap_columns_four"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 8
columns = 4
dummies = 1
guard = "substrate"
