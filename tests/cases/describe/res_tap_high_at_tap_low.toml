name = "res_tap_high_at_tap_low"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 67
parallel = 1
dummies = 1
taps = 8
tap_low = 1.0
tap_high = 1.0
guard = "substrate"
