name = "ring_a"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "next"
cell = "ring_b"

[nets]
D = ["next.D"]
G = ["next.G"]
S = ["next.S"]
B = ["next.B"]
