name = "pair_without_nets"
kind = "diff_pair"
sources = "common"
