name = "pmos_in_substrate"
kind = "mos"
device = "sg13_lv_pmos"
finger_w = 2.0
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
