# The read-back measures the spiral from four rays that start in the middle of
# its outer square and run left, right, down and up on TopMetal2. The square is
# the TopMetal2 extent in x, hung from the TopMetal2 top, because the LA lead
# hangs below it. The crossings divided by 4 give n. Their widths give w and
# the gaps between neighbouring crossings give s. The x extent and the height
# from the top down to the outermost crossing of the down ray give dout. Every
# width, gap and extent must lie less than one 0.005 um grid step from the
# description, so on the grid each must match exactly. A hole in the merged
# TopMetal2 is a short between turns. The path is traced over TopMetal2 and
# TopMetal1 pieces joined by clusters of TopVia2.
#
# Unless a case says otherwise it is drawn with s 5, w 5, dout 100 um and 3
# turns, as described. Whole turns give 3 crossings on each ray. Two and a half
# turns give 3 on the right and down rays and 2 on the left and up rays.

# SPIRALS DRAWN RIGHT
[spiral_right]
verdict = "pass"
failing = []
says = ["3 measured, 3 described, 12 crossings", "5.000 um measured", "100.000 um measured", "one path, LA TopMetal2, 4 TopVia2, TopMetal1 LB"]

[spiral_half]
verdict = "pass"
failing = []
says = ["2.5 measured, 2.5 described, 10 crossings", "(left 2, right 3, down 3, up 2)"]

# Off the round figures but on the grid, so each must match exactly. The
# middle falls on a half nanometre, and w 7.995 um holds 4 by 4 vias.
[spiral_off_round]
verdict = "pass"
failing = []
says = ["4.5 measured", "7.995 um measured, 7.995 um described", "2.005 um measured, 2.005 um described", "150.005 um measured, 150.005 um described", "16 TopVia2"]

# FAULTS
[via_missing]
verdict = "fail"
failing = ["path LA LB"]
says = ["no path, LA reaches 1 metal piece"]

[outer_80]
verdict = "fail"
failing = ["outer dout"]
says = ["80.000 um measured, 100.000 um described"]

[spacing_under]
verdict = "fail"
failing = ["spacing s"]
says = ["4.995 um measured, 5.000 um described"]

# Drawn with 2 turns.
[turn_missing]
verdict = "fail"
failing = ["turns n"]
says = ["2 measured, 3 described, 8 crossings"]

# A bridge joins the right sides of the outer and the second turn.
[turns_shorted]
verdict = "fail"
failing = ["short TopMetal2"]
says = ["1 hole in the merged TopMetal2"]

# A second via where the LB underpass runs under the outer turn.
[underpass_via]
verdict = "fail"
failing = ["path LA LB"]
says = ["more than one path"]

[labels_missing]
verdict = "fail"
failing = ["label LA", "label LB", "path LA LB"]
says = ["found nowhere on the TopMetal2 pin layer 134/2"]

# READING
[description_missing]
verdict = "fail"
failing = ["read"]
says = ["no description"]

[missing_gds]
verdict = "fail"
failing = ["read"]
absent = true
says = ["no such GDS"]

[garbage]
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
