name = "pair_strap_4"
kind = "diff_pair"
sources = "common"
