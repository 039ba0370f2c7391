name = "cycle_a"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "other"
cell = "cycle_b"

[nets]
D = ["other.D"]
G = ["other.G"]
S = ["other.S"]
B = ["other.B"]
