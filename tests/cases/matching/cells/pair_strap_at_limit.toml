name = "pair_strap_at_limit"
kind = "diff_pair"
sources = "common"
