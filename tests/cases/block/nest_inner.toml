name = "nest_inner"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "unit"
cell = "nmos_unit"

[nets]
D = ["unit.D"]
G = ["unit.G"]
S = ["unit.S"]
B = ["unit.B"]
