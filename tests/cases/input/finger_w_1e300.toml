name = "finger_w_1e300"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 1e300
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
