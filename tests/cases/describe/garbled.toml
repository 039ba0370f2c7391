name = "garbled"
kind = "mos"
device = "sg13_lv_nmos
finger_w = 2.0
