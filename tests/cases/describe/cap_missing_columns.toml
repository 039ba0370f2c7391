name = "cap_missing_columns"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 8
dummies = 1
guard = "substrate"
