name = "taps_past_maximum"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 200
parallel = 1
dummies = 1
taps = 17
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
