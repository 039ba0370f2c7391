name = "cap_unit_under_mim_a"
kind = "cap_array"
unit_w = 1.135
unit_l = 11.13
c2_units = 8
columns = 6
dummies = 1
guard = "substrate"
