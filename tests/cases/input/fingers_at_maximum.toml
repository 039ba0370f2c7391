name = "fingers_at_maximum"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 10.0
l = 10.0
fingers = 64
dummies = 1
guard = "substrate"
