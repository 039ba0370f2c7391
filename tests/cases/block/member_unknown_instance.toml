name = "member_unknown_instance"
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
D2 = ["middle.D"]
G = ["left.G", "right.G"]
S = ["left.S", "left.B", "right.S", "right.B"]
