name = "Name_upper_case"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 2.0
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
