name = "mirror_ratio_zero"
kind = "cascode_mirror"
device = "sg13_lv_nmos"
ratio = 0
mirror_finger_w = 2.0
mirror_l = 2.0
cascode_finger_w = 2.0
cascode_l = 1.0
dummies = 1
guard = "substrate"
