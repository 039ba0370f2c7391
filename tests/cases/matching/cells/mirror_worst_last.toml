name = "mirror_worst_last"
kind = "cascode_mirror"
