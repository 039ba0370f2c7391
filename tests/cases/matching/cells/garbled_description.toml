name = "garbled_description"
kind = diff_pair
sources = "common
