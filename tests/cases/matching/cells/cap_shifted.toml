name = "cap_shifted"
kind = "cap_array"
