name = "pair_worst_metal_first"
kind = "diff_pair"
sources = "split"
