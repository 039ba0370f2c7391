name = "finger_w_at_act_a"
kind = "mos"
device = "sg13_lv_nmos"
finger_w = 0.15
l = 0.5
fingers = 4
dummies = 1
guard = "substrate"
