kind = "analog"
kit = "ihp-sg13g2"
name = "spiral_magic"
[library]
cells = ["spiral_g03"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
[spice]
include = ["models/inductor2.spice"]
