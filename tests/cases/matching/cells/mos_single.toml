name = "mos_single"
kind = "mos"
