name = "res_series_two"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 2
parallel = 1
dummies = 1
taps = 2
tap_low = 0.5
tap_high = 1.0
guard = "substrate"
