name = "pair_worst_metal_last"
kind = "diff_pair"
sources = "split"
