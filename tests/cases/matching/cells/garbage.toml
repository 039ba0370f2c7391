name = "garbage"
kind = "diff_pair"
sources = "common"
