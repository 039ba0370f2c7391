name = "cap_total_at_mim_gr"
kind = "cap_array"
unit_w = 73.9
unit_l = 73.9
c2_units = 4
columns = 6
dummies = 1
guard = "substrate"
