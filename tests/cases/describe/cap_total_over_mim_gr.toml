name = "cap_total_over_mim_gr"
kind = "cap_array"
unit_w = 74.0
unit_l = 74.0
c2_units = 4
columns = 6
dummies = 1
guard = "substrate"
