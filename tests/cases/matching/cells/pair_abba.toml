name = "pair_abba"
kind = "diff_pair"
sources = "common"
