name = "port_lower_case"
kind = "block"
ports = ["D1", "D2", "G", "s"]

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
s = ["left.S", "left.B", "right.S", "right.B"]
