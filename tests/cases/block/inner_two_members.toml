name = "inner_two_members"
kind = "block"
ports = ["D1", "D2", "G", "S"]

[[instance]]
name = "left"
cell = "nmos_unit"

[[instance]]
name = "right"
cell = "nmos_unit"

[nets]
D1 = ["left.D"]
D2 = ["right.D"]
G = ["left.G", "right.G"]
S = ["left.S", "right.S"]
NC = ["left.B", "right.B"]
