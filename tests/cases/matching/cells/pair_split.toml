name = "pair_split"
kind = "diff_pair"
sources = "split"
