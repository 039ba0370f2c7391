name = "pair_split_drawn_common"
kind = "diff_pair"
sources = "split"
