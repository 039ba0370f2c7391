name = "truncated"
kind = "diff_pair"
sources = "common"
