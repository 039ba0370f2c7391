name = "pair_strap_10"
kind = "diff_pair"
sources = "common"
