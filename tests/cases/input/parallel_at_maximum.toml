name = "parallel_at_maximum"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 30
parallel = 8
dummies = 1
taps = 4
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
