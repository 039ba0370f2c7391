name = "interdigitated_six_fingers"
kind = "diff_pair"
device = "sg13_lv_nmos"
finger_w = 2.0
l = 1.0
fingers = 6
pattern = "interdigitated"
sources = "split"
dummies = 1
guard = "substrate"
