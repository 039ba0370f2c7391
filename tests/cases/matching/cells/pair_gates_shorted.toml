name = "pair_gates_shorted"
kind = "diff_pair"
sources = "common"
