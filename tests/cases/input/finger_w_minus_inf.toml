name = "finger_w_minus_inf"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = -inf
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
