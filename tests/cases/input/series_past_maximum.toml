name = "series_past_maximum"
kind = "res_array"
unit_w = 0.5
unit_l = 0.5
series = 401
parallel = 1
dummies = 1
taps = 8
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
