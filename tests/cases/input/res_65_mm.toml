name = "res_65_mm"
kind = "res_array"
unit_w = 3.0
unit_l = 50.0
series = 400
parallel = 8
dummies = 1
taps = 8
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
