name = "mirror_offset_at_grid"
kind = "cascode_mirror"
