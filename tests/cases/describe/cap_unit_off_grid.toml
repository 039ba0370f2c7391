name = "cap_unit_off_grid"
kind = "cap_array"
unit_w = 11.132
unit_l = 11.13
c2_units = 8
columns = 6
dummies = 1
guard = "substrate"
