name = "holds_itself"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "again"
cell = "holds_itself"

[nets]
D = ["again.D"]
G = ["again.G"]
S = ["again.S"]
B = ["again.B"]
