name = "finger_w_nan"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = nan
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
