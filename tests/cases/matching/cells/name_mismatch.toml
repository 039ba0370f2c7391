name = "pair_other"
kind = "diff_pair"
sources = "common"
