name = "columns_at_maximum"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 32
columns = 48
dummies = 1
guard = "substrate"
