name = "ring_b"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "next"
cell = "ring_c"

[nets]
D = ["next.D"]
G = ["next.G"]
S = ["next.S"]
B = ["next.B"]
