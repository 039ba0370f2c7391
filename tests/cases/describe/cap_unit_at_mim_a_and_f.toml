name = "cap_unit_at_mim_a_and_f"
kind = "cap_array"
unit_w = 1.14
unit_l = 1.145
c2_units = 8
columns = 6
dummies = 1
guard = "substrate"
