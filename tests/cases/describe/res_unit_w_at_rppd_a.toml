name = "res_unit_w_at_rppd_a"
kind = "res_array"
unit_w = 0.5
unit_l = 0.555
series = 67
parallel = 1
dummies = 1
taps = 8
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
