name = "mirror_offset_past_grid"
kind = "cascode_mirror"
