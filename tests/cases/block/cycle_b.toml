name = "cycle_b"
kind = "block"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "other"
cell = "cycle_a"

[nets]
D = ["other.D"]
G = ["other.G"]
S = ["other.S"]
B = ["other.B"]
