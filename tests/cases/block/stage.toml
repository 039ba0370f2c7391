name = "stage"
kind = "block"
ports = ["VDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN", "IBIAS", "VCASC"]

[[instance]]
name = "pair"
cell = "ota_pair"

[[instance]]
name = "tail"
cell = "mirror_nmos"

[[instance]]
name = "load_a"
cell = "nmos_unit"

[[instance]]
name = "load_b"
cell = "nmos_unit"

[nets]
VINP = ["pair.GA"]
VINN = ["pair.GB"]
VOUTP = ["pair.DA", "load_a.D"]
VOUTN = ["pair.DB", "load_b.D"]
SOURCE = ["pair.SA", "pair.SB", "tail.OUT"]
IBIAS = ["tail.IN"]
VCASC = ["tail.VC"]
VSS = ["tail.S", "tail.B", "pair.B"]
VDD = ["load_a.S", "load_a.G", "load_a.B", "load_b.S", "load_b.G", "load_b.B"]
