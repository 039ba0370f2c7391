name = "cap_unit_over_mim_g"
kind = "cap_array"
unit_w = 75.005
unit_l = 75.0
c2_units = 8
columns = 6
dummies = 1
guard = "substrate"
