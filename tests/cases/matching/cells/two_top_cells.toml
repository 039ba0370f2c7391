name = "two_top_cells"
kind = "diff_pair"
sources = "common"
