name = "pair_strap_past_limit"
kind = "diff_pair"
sources = "common"
