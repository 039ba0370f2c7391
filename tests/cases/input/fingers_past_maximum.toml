name = "fingers_past_maximum"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 2.0
l = 0.5
fingers = 65
dummies = 1
guard = "substrate"
