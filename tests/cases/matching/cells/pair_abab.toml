name = "pair_abab"
kind = "diff_pair"
sources = "common"
