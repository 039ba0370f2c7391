name = "missing_gds"
kind = "diff_pair"
sources = "common"
