name = "nest_middle"
kind = "block"
ports = ["D1", "D2", "G", "S"]

[[instance]]
name = "left"
cell = "nest_inner"

[[instance]]
name = "right"
cell = "nest_inner"

[nets]
D1 = ["left.D"]
D2 = ["right.D"]
G = ["left.G", "right.G"]
S = ["left.S", "left.B", "right.S", "right.B"]
