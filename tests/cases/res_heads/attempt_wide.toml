name = "res_heads_wide"
kind = "res_array"
unit_w = 20.0
unit_l = 5.2
series = 67
parallel = 1
dummies = 1
taps = 8
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
