name = "nest_outer"
kind = "block"
ports = ["OUTP", "OUTN", "BIAS", "GROUND"]

[[instance]]
name = "core"
cell = "nest_middle"

[[instance]]
name = "spare"
cell = "nest_inner"

[nets]
OUTP = ["core.D1"]
OUTN = ["core.D2"]
BIAS = ["core.G", "spare.G"]
GROUND = ["core.S", "spare.D", "spare.S", "spare.B"]
