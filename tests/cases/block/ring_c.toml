name = "ring_c"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "next"
cell = "ring_a"

[nets]
D = ["next.D"]
G = ["next.G"]
S = ["next.S"]
B = ["next.B"]
