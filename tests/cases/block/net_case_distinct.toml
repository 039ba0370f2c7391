name = "net_case_distinct"
kind = "block"
ports = ["D1", "D2", "G", "S", "NS"]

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
S = ["left.S"]
NB = ["left.B", "right.B"]
NS = ["right.S"]
