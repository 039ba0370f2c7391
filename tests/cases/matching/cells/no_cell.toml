name = "no_cell"
kind = "diff_pair"
sources = "common"
