name = "mirror_worst_first"
kind = "cascode_mirror"
