name = "cap_centred"
kind = "cap_array"
