name = "cap_no_dummies"
kind = "cap_array"
unit_w = 11.13
unit_l = 11.13
c2_units = 8
columns = 6
dummies = 0
guard = "substrate"
