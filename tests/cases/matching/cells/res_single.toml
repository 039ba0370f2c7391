name = "res_single"
kind = "res_array"
