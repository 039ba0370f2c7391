name = "pair_without_devices"
kind = "diff_pair"
sources = "common"
