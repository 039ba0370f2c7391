name = "tap_high_nan"
kind = "res_array"
unit_w = 3.0
unit_l = 0.555
series = 67
parallel = 1
dummies = 1
taps = 8
tap_low = 0.80
tap_high = nan
guard = "substrate"
