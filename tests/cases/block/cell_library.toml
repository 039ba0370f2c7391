name = "cell_library"
kind = "block"
ports = ["IN", "OUT", "VC", "S"]

[[instance]]
name = "unit"
cell = "nmos_unit"

[[instance]]
name = "tail"
cell = "mirror_nmos"

[nets]
IN = ["tail.IN", "unit.G", "unit.D"]
OUT = ["tail.OUT"]
VC = ["tail.VC"]
S = ["tail.S", "tail.B", "unit.S", "unit.B"]
