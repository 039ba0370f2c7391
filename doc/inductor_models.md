# Inductor models

## Design

We compute the inductance of a square spiral in five ways, all from one geometry and all in SI units. The Greenhouse sum is the reference. The four closed forms are compared with it in the Table 1 study (`doc/inductor_study.md`), and the lumped subcircuit takes its Ls from the Greenhouse sum. No field solver is installed, so inductance comes only from these models.

Equations are cited from "Comparison of Models for Integrated Inductors in CMOS Technology" (Gutierrez-Frias and Becerra-Alvarez, originally in Spanish), section 2, as eq. N. Every logarithm in them is natural, although the print writes `log`.

| model | code | equations | returns |
|---|---|---|---|
| Greenhouse | `inductor::greenhouse::inductance`, `sums` | eqs. 1 to 3 | H, and the self, positive and negative sums |
| Jenei | `inductor::jenei::inductance`, `terms` | eqs. 6 to 8 | H |
| Asgaran | `inductor::asgaran::inductance`, `terms` | eqs. 9 and 10, eq. 11 re-derived | H |
| Mohan, modified Wheeler | `inductor::mohan::wheeler` | eq. 4 | H |
| Mohan, current sheet | `inductor::mohan::current_sheet` | eq. 5 | H |

## Geometry

`Spiral::new(s, w, dout, n, t)` takes s, w, dout and t in um and n in turns, and keeps metres. A spiral on SG13G2 is drawn on TopMetal2, whose thickness t = 3.0 um is TTM2 in "SG13G2 Open Source Process Specification", section 2.16.

- din = dout - 2 n w - 2 (n - 1) s, davg = (dout + din) / 2 and the fill ratio rho = (dout - din) / (dout + din), as Mohan defines them.
- A spiral with din at or below zero, or with n under 1, is refused with a message that names the value and the rule. So is a length that is not positive.
- n_i = floor(n) is the number of whole turns.

### Segment list

The segments are straight pieces of the centreline. The first starts at the outer end, at (w/2, dout - w/2) with the origin at the outer lower-left corner, and runs right. The list turns clockwise, so directions repeat right, down, left, up.

- Segment 0 has the length dout - w. Segment k >= 1 has the length dout - w - (w + s) floor((k - 1) / 2). The first three sides are whole, and every later pair of sides is one pitch shorter.
- There are floor(4 n) segments. A fractional turn gives the whole segments it covers, so n = 2.5 gives 10 and n = 13.5 gives 54.
- The total length is the sum of the segment lengths. For whole turns it is 4 n (dout - w) - (w + s)(2 n - 1)^2.

The innermost opening of this list is din for whole turns, and its last segment is din + s long.

## Greenhouse

We sum eq. 2 over every segment and eq. 3 over every ordered pair of parallel segments (eq. 1), so each pair counts twice. Pairs at a right angle have no mutual. Pairs whose currents run the same way add to the positive sum, and pairs whose currents run opposite ways add to the negative sum, which we keep as a magnitude. The inductance is self + positive - negative.

The distance in eq. 3 is the geometric mean distance of two strips of width w, from Greenhouse's series ln GMD = ln d - 1/(12 (d/w)^2) - 1/(60 (d/w)^4) - 1/(168 (d/w)^6) - 1/(360 (d/w)^8) - 1/(660 (d/w)^10), d being the distance between centrelines.

Segments of unequal length or with an offset take Grover's combination of mutuals of whole lengths. With the spans [a0, a1] and [b0, b1] along the common axis, M = (M(|a1 - b0|) + M(|a0 - b1|) - M(|a0 - b0|) - M(|a1 - b1|)) / 2, where M(l) is eq. 3 for two aligned filaments of length l and M(0) = 0.

## Corrections to the printed equations

### Eq. 2 reads its constant as a product

The print reads 2 l [log(2 l / (w + t)) + 0.50049 * ((w + t) / (3 l))]. Grover's formula for a straight bar of rectangular section is a sum, L = 2 l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)] nH with l in cm. The factor 2 nH/cm is mu0 / (2 pi) per metre, so we use L = (mu0 / 2 pi) l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)] with l in metres.

The test `single_segment_against_eq2_by_hand` holds one 100 um segment to 0.0655438 nH worked out by hand in nH and cm.

### Eq. 3 leaves out Q and the units

The print gives M = 2 l Q without Q. Grover's Q for the mean distance GMD is ln(l / GMD + sqrt(1 + (l / GMD)^2)) - sqrt(1 + (GMD / l)^2) + GMD / l, and M is in nH with l in cm. We use M = (mu0 / 2 pi) l Q in metres.

- `two_equal_segments_against_grover` holds two aligned 200 um filaments 20 um apart to 0.0837294 nH by hand.
- `offset_mutual_against_neumann_integral` holds the combination for unequal, offset segments to a numerical Neumann integral within 0.01 %.
- `one_turn_by_hand` holds a whole turn to its four self terms and two opposite pairs written out in the test.
- `mean_distance_of_touching_strips` holds the series to the exact 0.8925 w of two strips edge to edge within 0.5 %.

### Eq. 6 has w + s where the derivation gives w + t

The print reads L0 = (mu0 / 2 pi) ltot [log(ltot / (n (w + s))) - 0.2]. Summing eq. 2 over 4 n equal segments of ltot / (4 n) gives (mu0 / 2 pi) ltot [ln(ltot / (n (w + t))) - ln 2 + 0.50049], and -ln 2 + 0.50049 = -0.193 is the -0.2 of eq. 6. The self-inductance of a bar depends on its section, not on the spacing, so we use w + t. We have not seen Jenei's original, so this reading rests on the derivation alone. The test `eq6_is_eq2_summed_over_equal_segments` holds our form to that sum within 1 %.

### Eq. 7 carries no mu0

The print reads M- = 0.47 ltot n / (2 pi), which is a length. Jenei's other two terms carry mu0 / (2 pi), and Asgaran's eq. 10 is the same term with ltot = 4 n davg and carries mu0. We use M- = mu0 0.47 n ltot / (2 pi).

- `eq7_without_mu0_differs_by_mu0` shows that the printed and the corrected forms differ by exactly mu0 and that the model uses the corrected one.
- `eq10_is_eq7_at_ltot_of_4n_davg` holds eq. 10 to the corrected eq. 7 at ltot = 4 n davg.

### Eq. 8 does not define d

The print names d the mean distance and gives no expression. We take d as the mean distance over every pair of segments on one side. With n_i whole turns, 4 (n - n_i) sides hold n_i + 1 segments and the others n_i, which gives d = (w + s)(n_i + 1)(3 n - 2 n_i - 1) / (3 (2 n - n_i - 1)), or (w + s)(n + 1) / 3 for whole turns. The same counts appear in the legible parts of eq. 11. The test `average_distance_matches_the_segment_list` holds d to the mean over our segment list for n = 2, 2.5, 3, 6 and 13.5, and `two_turns_by_hand` holds all three Jenei terms to a hand calculation.

### Eq. 11 is garbled

The print has n for n_i in two places, an unexplained P, a dangling - 2, and no statement of d_s. We re-derived it from Grover's mutual of offset parallel filaments, not from Asgaran's original, which we do not have. The result matches every legible term of the print.

Every side segment is taken as davg long, like eqs. 9 and 10. Two segments k pitches apart on one side overhang each other by k pitches at both ends. Grover's combination then gives (mu0 / 2 pi) [davg (ln(2 davg / (k p)) - 1) + (sqrt 2 - ln(1 + sqrt 2)) k p] for the pair, with p = w + s. Summing over both orders of every pair with the side counts above gives

M+ = (2 mu0 / pi) { n_i (2 n - n_i - 1) davg [ln(2 davg / (w + s)) - 1] - 2 davg [ln P + (n - n_i) ln(n_i!)] + ((sqrt 2 - ln(1 + sqrt 2)) / 3) n_i (n_i + 1)(3 n - 2 n_i - 1)(w + s) }

with P = 1! 2! ... (n_i - 1)!. The Asgaran total in the study uses this form, and the study also prints it beside the Greenhouse positive sum.

- `three_turns_by_hand` holds eqs. 9, 10 and this eq. 11 to a hand calculation.
- `rederived_eq11_tracks_greenhouse_positive_sum` holds it within 15 % of the Greenhouse positive sum on three geometries. On the fifteen Table 1 geometries it lands within 2 %.

### Eqs. 4, 5, 9 and 10

These are in henries as printed, with lengths in metres. Eqs. 4 and 5 take the square-spiral coefficients K1 = 2.34 and K2 = 2.75, and c1 = 1.27, c2 = 2.07, c3 = 0.18 and c4 = 0.13, from Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", Tables I and II. The test `geometry_one_by_hand` holds both at geometry 1 of Table 1 to a hand calculation. Eq. 9 uses w alone in its logarithm, as a thin strip, and we keep it so.

## Study

The study runs each Table 1 geometry on TopMetal2 through every model and compares each closed form with our Greenhouse sum. A closed form more than 15 % away on geometries 1 to 6 or 8 to 11 is a miss. Each miss is listed in `signoff/pending` as `study:inductor:MODEL:gNN` with its figure, and `pending_lists_exactly_the_computed_misses` fails when that list and the computed misses disagree in either direction or on the figure.

`scripts/cut_tables.py` cuts Table 1 and Table 2 from the paper's text copy into `tests/fixtures/` (`make fixtures REFERENCE=path`). CI does not run it.
