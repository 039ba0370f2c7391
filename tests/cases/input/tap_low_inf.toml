name = "tap_low_inf"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 67
parallel = 1
dummies = 1
taps = 8
tap_low = inf
tap_high = 1.25
guard = "substrate"
