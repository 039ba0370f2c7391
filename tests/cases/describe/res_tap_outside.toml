name = "res_tap_outside"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 6
parallel = 1
dummies = 1
taps = 2
tap_low = 0.10
tap_high = 1.25
guard = "substrate"
