name = "mirror_centred"
kind = "cascode_mirror"
