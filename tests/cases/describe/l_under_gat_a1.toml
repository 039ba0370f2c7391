name = "l_under_gat_a1"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 2.0
l = 0.125
fingers = 4
dummies = 1
guard = "substrate"
