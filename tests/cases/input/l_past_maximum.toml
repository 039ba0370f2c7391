name = "l_past_maximum"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 2.0
l = 10.005
fingers = 4
dummies = 1
guard = "substrate"
