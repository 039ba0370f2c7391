name = "c2_units_past_maximum"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 241
columns = 36
dummies = 1
guard = "substrate"
