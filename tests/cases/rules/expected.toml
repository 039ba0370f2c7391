# WIDE-LINE SPACING
[m1_e_under]
verdict = "fail"
failing = ["M1.e"]
space_um = 0.215
run_um = 5.0

[m1_e_at]
verdict = "pass"
failing = []
says = ["1 facing pair within 0.22 um, 0 under"]

[m1_f_under]
verdict = "fail"
failing = ["M1.f"]
space_um = 0.595
run_um = 12.0

[m1_f_at]
verdict = "pass"
failing = []

[m2_e_under]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.235
run_um = 5.0

[m2_e_at]
verdict = "pass"
failing = []
says = ["1 facing pair within 0.24 um, 0 under"]

[m2_e_width_at]
verdict = "pass"
failing = []
says = ["M2.e    pass  0 wide shapes"]

[m2_e_width_over]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.23
run_um = 5.0

[m2_e_narrow]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.23
run_um = 5.0

[m2_e_run_under]
verdict = "pass"
failing = []

[m2_e_run_over]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.23
run_um = 1.005

[m2_e_jog_near_first]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.23
run_um = 1.2

[m2_e_jog_near_last]
verdict = "fail"
failing = ["M2.e"]
space_um = 0.23
run_um = 1.2

# The kit's deck passes these two plates, since it flags only a wide line
# facing a narrow one (plan review R7).
[m2_wide_plates]
verdict = "fail"
failing = ["M2.f"]
space_um = 0.4
run_um = 12.0

[m3_f_under]
verdict = "fail"
failing = ["M3.f"]
space_um = 0.595
run_um = 12.0

[m3_f_at]
verdict = "pass"
failing = []

[m4_e_under]
verdict = "fail"
failing = ["M4.e"]
space_um = 0.235
run_um = 5.0

[m5_e_under]
verdict = "fail"
failing = ["M5.e"]
space_um = 0.235
run_um = 5.0

[m2_e_slanted]
verdict = "fail"
failing = ["M2.e"]
says = ["2 slanted edges within reach of wide Metal2"]

[tm2_br_under]
verdict = "fail"
failing = ["TM2.bR"]
space_um = 4.995
run_um = 60.0

[tm2_br_at]
verdict = "pass"
failing = []

[tm2_br_run_at]
verdict = "pass"
failing = []

[tm2_br_run_over]
verdict = "fail"
failing = ["TM2.bR"]
space_um = 4.995
run_um = 50.005

[tm2_3um_ind]
verdict = "pass"
failing = []
says = ["TopMetal2 under IND (27/0) left out as the kit's TM2.bR does, 2 wide shapes there"]

[tm2_3um]
verdict = "fail"
failing = ["TM2.bR"]
space_um = 3.0
run_um = 60.0

# The kit's deck passes this plate, having no facing edge to judge. We fail a
# wide shape that yields nothing to judge.
[tm2_ind_window]
verdict = "fail"
failing = ["TM2.bR"]
says = ["has no edge on the TopMetal2 outline, so nothing was judged"]

# LATCH-UP
# beyond_um is worked by hand and held to 3 nm, because the reach polygon
# falls up to 1.5 nm inside the 20 um circle.
[lu_b_under]
verdict = "pass"
failing = []

[lu_b_over]
verdict = "fail"
failing = ["LU.b"]
beyond_um = [21.0, 0.0, 21.1, 2.0]

[lu_b_two_ties_near_first]
verdict = "pass"
failing = []

[lu_b_two_ties_near_last]
verdict = "pass"
failing = []

[lu_b_over_two_ties_near_first]
verdict = "fail"
failing = ["LU.b"]
beyond_um = [21.0, 0.0, 21.1, 2.0]

[lu_b_over_two_ties_near_last]
verdict = "fail"
failing = ["LU.b"]
beyond_um = [21.0, 0.0, 21.1, 2.0]

[lu_b_tie_without_cont]
verdict = "fail"
failing = ["LU.b"]
beyond_um = [10.0, 0.0, 20.9, 2.0]

[lu_b_diagonal_under]
verdict = "pass"
failing = []

# Beyond 20 um from the tie's corner (1, 2) where x - 1 > sqrt(400 - 14.215^2) = 14.069.
[lu_b_diagonal_over]
verdict = "fail"
failing = ["LU.b"]
beyond_um = [15.069, 16.069, 15.215, 16.215]

# GUARD RING
[ring_closed]
verdict = "pass"
failing = []
says = ["one closed ring holds them all"]

[ring_nwell_closed]
verdict = "pass"
failing = []
says = ["no N+ Activ outside NWell, so LU.b has nothing to judge"]

[ring_open_activ]
verdict = "fail"
failing = ["ring"]
says = ["tie Activ closed around them: no, Metal1 closed around them: yes"]

[ring_open_metal1]
verdict = "fail"
failing = ["ring"]
says = ["tie Activ closed around them: yes, Metal1 closed around them: no"]

[ring_no_device]
verdict = "fail"
failing = ["ring"]

[ring_mos_outside]
verdict = "fail"
failing = ["ring"]

[ring_mim_outside]
verdict = "fail"
failing = ["ring"]
says = ["1 MIM"]

[ring_rppd_outside]
verdict = "fail"
failing = ["ring"]
says = ["1 rppd"]

[ring_inductor_inside]
verdict = "pass"
failing = []
says = ["1 inductor judged", "one closed ring holds them all"]

[ring_inductor_outside]
verdict = "fail"
failing = ["ring"]
says = ["1 inductor"]

# READING
[missing]
verdict = "fail"
failing = ["read"]
absent = true

[garbage]
verdict = "fail"
failing = ["read"]

[truncated]
verdict = "fail"
failing = ["read"]

[no_cell]
verdict = "fail"
failing = ["read"]

[two_top_cells]
verdict = "fail"
failing = ["read"]
