# PAIRS
# Units 3.4 um apart, each of source 0.6, gate 0.5, drain 0.6, gate 0.5 and
# source 0.6 um, so the gate centres lie 0.85 and 1.95 um into a unit. Drawn
# ABAB, A's gates sit at 0.85, 1.95, 7.65 and 8.75 um, mean 4.8 um, and B's at
# 4.25, 5.35, 11.05 and 12.15 um, mean 8.2 um. B lies 3.4 um right of A.
[pair_abab]
verdict = "fail"
failing = ["offset pair"]
offset = { group = "pair", x_um = 3.4, y_um = 0.0 }
worst_offset = { um = 3.4, at = "pair, x" }

[pair_abba]
verdict = "pass"
failing = []

# Every rail runs from x -1.0 to 14.0 um and is 0.3 um wide, so GA holds
# 15.0 x 0.3 = 4.5 um2 of Metal2. GB's rail is 10 % longer, 16.5 x 0.3 = 4.95 um2.
[pair_strap_10]
verdict = "fail"
failing = ["metal GA GB Metal2"]
metal = { subject = "GA GB Metal2", first_um2 = 4.5, second_um2 = 4.95 }
worst_metal = { percent = 10.0, at = "GA GB Metal2" }

[pair_strap_4]
verdict = "pass"
failing = []
worst_metal = { percent = 4.0, at = "GA GB Metal2" }

# 15.75 x 0.3 = 4.725 um2 is 5 % over 4.5 um2, and 15.78 x 0.3 = 4.734 um2 is 5.2 %.
[pair_strap_at_limit]
verdict = "pass"
failing = []
worst_metal = { percent = 5.0, at = "GA GB Metal2" }

[pair_strap_past_limit]
verdict = "fail"
failing = ["metal GA GB Metal2"]
worst_metal = { percent = 5.2, at = "GA GB Metal2" }

[pair_worst_metal_first]
verdict = "fail"
failing = ["metal DA DB Metal2", "metal SA SB Metal2"]
worst_metal = { percent = 20.0, at = "DA DB Metal2" }

[pair_worst_metal_last]
verdict = "fail"
failing = ["metal DA DB Metal2", "metal SA SB Metal2"]
worst_metal = { percent = 20.0, at = "SA SB Metal2" }

[pair_split]
verdict = "pass"
failing = []
says = ["metal    SA SB Metal1"]

[pair_without_nets]
verdict = "fail"
failing = ["net GA", "net GB", "net DA", "net DB", "centroid pair A", "centroid pair B", "offset pair"]
says = ["found nowhere in the GDS"]

[pair_split_drawn_common]
verdict = "fail"
failing = ["net SA", "net SB"]

# Nets found but nothing to measure.
[pair_without_devices]
verdict = "fail"
failing = ["centroid pair A", "centroid pair B", "offset pair"]
says = ["no gate on GA"]

[pair_gates_shorted]
verdict = "fail"
failing = ["net GA", "net GB", "centroid pair A", "centroid pair B", "offset pair"]
says = ["is one net with GB"]

# MIRRORS
# The right output unit of a row moved by some distance puts the outputs'
# centroid half that distance right of the input's: 0.01 um gives 0.005 um,
# one grid step, and 0.015 um gives 0.0075 um.
[mirror_centred]
verdict = "pass"
failing = []
says = ["2 gates", "4 gates"]

[mirror_offset_at_grid]
verdict = "pass"
failing = []
worst_offset = { um = 0.005, at = "mirror row, x" }

[mirror_offset_past_grid]
verdict = "fail"
failing = ["offset mirror row"]
worst_offset = { um = 0.0075, at = "mirror row, x" }

[mirror_worst_first]
verdict = "fail"
failing = ["offset mirror row", "offset cascode row"]
worst_offset = { um = 0.02, at = "mirror row, x" }

[mirror_worst_last]
verdict = "fail"
failing = ["offset mirror row", "offset cascode row"]
worst_offset = { um = 0.02, at = "cascode row, x" }

# CAPACITORS
[cap_centred]
verdict = "pass"
failing = []
says = ["4 plates", "2 plates"]

# One of the two C2 plates moved 0.1 um moves C2's centroid 0.05 um.
[cap_shifted]
verdict = "fail"
failing = ["offset array"]
worst_offset = { um = 0.05, at = "array, x" }

# KINDS WITHOUT GROUPS
[mos_single]
verdict = "pass"
failing = []
nothing_judged = true
says = ["kind mos names no matched group"]

[res_single]
verdict = "pass"
failing = []
nothing_judged = true
says = ["kind res_array names no matched group"]

# DESCRIPTIONS
[missing_description]
verdict = "fail"
failing = ["read"]
says = ["no description"]

[garbled_description]
verdict = "fail"
failing = ["read"]
says = ["unreadable"]

[name_mismatch]
verdict = "fail"
failing = ["read"]
says = ["description names cell pair_other, the GDS top cell is name_mismatch"]

[unknown_kind]
verdict = "fail"
failing = ["read"]
says = ["names kind 'nokind'"]

# READING
[missing_gds]
verdict = "fail"
failing = ["read"]
absent = true
says = ["no such GDS"]

[garbage]
verdict = "fail"
failing = ["read"]
says = ["GDS unreadable"]

[truncated]
verdict = "fail"
failing = ["read"]
says = ["GDS unreadable"]

[no_cell]
verdict = "fail"
failing = ["read"]
says = ["GDS needs one top cell, found 0"]

[two_top_cells]
verdict = "fail"
failing = ["read"]
says = ["GDS needs one top cell, found 2"]
