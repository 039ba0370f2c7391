name = "least"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 0.3
l = 0.13
fingers = 1
dummies = 0
guard = "substrate"
