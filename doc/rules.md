# Layout rule script

`scripts/rules.py` reads each GDS it is given, flattens its one top cell and judges three rules in our own code. Two are the kit's: LU.b and the wide-line spacing rules. The third is ours: every matched array sits in a closed guard ring. The kit's DRC in signoff stays the judge of every other rule. We measure these two ourselves because the kit's deck judges them more loosely than the rules read (plan review R7).

## Running it

```
make rules          # every GDS in build/gds
make rules-test     # the committed test shapes
make check          # cargo test, both of the above, then signoff
```

For each file the script prints one line a rule, with its verdict, how many shapes and pairs it judged and what it left out. Each failure follows on its own line with its place in um. The last line is the one verdict of the run.

| exit | last line | meaning |
|---|---|---|
| 0 | `RULES PASS` | every rule passed in every file |
| 1 | `RULES FAIL` | a rule failed, or a file could not be read or judged |
| 2 | `RULES FAIL` | no file was given |

## Wide-line spacing

The values come from "SG13G2 Open Source Layout Rules", sections 5.16, 5.17 and 5.25.

| rule | layer | line wider than (um) | parallel run above (um) | least space (um) |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.3 | 1.0 | 0.22 |
| M1.f | Metal1 | 10.0 | 10.0 | 0.6 |
| M2.e to M5.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 | 1.0 | 0.24 |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 | 10.0 | 0.6 |
| TM2.bR | TopMetal2 (134/0) | 5.0 | 50.0 | 5.0 |

We measure each rule in four steps.

- The wide part of a layer is what survives shrinking it by half the width limit and growing it back. A line exactly at the limit vanishes, so only wider lines count.
- From every edge of a wide part that lies on the layer's outline, we look outward as far as the space limit. At each point the nearest facing metal edge sets the space, so metal hidden behind nearer metal is not judged.
- The parallel run is the length over which that space stays under the limit. Steps in the neighbour's edge do not break it, so a neighbour stepped from 0.23 to 0.235 um is one run.
- A run longer than the run limit fails, and the report gives its least space, its length and the space it covers.

Every neighbour counts. That includes narrow lines, wide lines and the line's own far side across a notch. The kit's deck flags only a wide line that faces a narrow one, so it passes two 12 um Metal2 plates 0.40 um apart, which we fail.

TopMetal2 under IND (27/0) is not judged as a wide line, because section 5.25 leaves TM2.bR unchecked within IND and the kit's deck does the same. It still counts as a neighbour of wide TopMetal2 outside IND. The TM2.bR line of the report always says how many wide shapes it left out under IND.

A layer with no wide shapes passes with a count of zero. A wide shape that yields no edge to judge fails, so an exemption or a sizing fault cannot turn the rule into a silent pass. We measure Manhattan shapes only, and a slanted edge within reach of a wide line fails the rule.

## LU.b

An N+ area is Activ not under pSD and outside NWell. A substrate tie is Activ under pSD and outside NWell with a Cont on it. We grow every tie by a 256-sided polygon inscribed in the 20 um circle of "SG13G2 Open Source Layout Rules" section 7.2.2 and take it away from the N+ areas. Whatever remains lies beyond the reach of every tie and fails, with its extent. So every part of an area is judged, not its centre, and the reach past a tie's corner is round. The polygon falls at most 1.5 nm inside the circle, which errs toward failing.

A file with no N+ Activ outside NWell, such as a PMOS cell in its n-well ring, passes LU.b. Its report line says that there was nothing to judge.

## Guard ring

The devices of a cell are MOS gates (GatPoly over Activ), MIM capacitors (36/0), rppd bodies (GatPoly under SalBlock 28/0) and inductors, an IND shape (27/0) that carries a TEXT (63/0) label beginning with inductor2, as the kit's LVS deck recognises one. A ring is tie Activ under Metal1 that carries at least one Cont. Substrate ties (Activ under pSD outside NWell) and n-well ties (Activ not under pSD inside NWell) both count. The rule passes when one hole of one ring holds every device of the cell.

A gap in the Activ or in the Metal1 leaves the ring without a hole, so an open ring fails. The report then says which of the two layers is closed around the devices. A cell with no device fails, because a ring around nothing is not a pass.

## Reading

A file fails with a `read` line when it is missing, does not start with a GDS header, stops the reader, or holds other than one top cell. It also fails when its database unit cannot hold the rule values exactly. An error while judging prints a `crash` line and fails.

## Tests

`tests/rules_test.py` writes the test shapes into `build/rules_cases/` with `tests/cases/rules/shapes.py`, runs the script on each file and compares the result with `tests/cases/rules/expected.toml`. It holds the exit code, the last line, the exact set of failing rules, a verdict on every rule for each readable file, and the figures the report gives against the drawn values. Its last line is `N passed, N failed`.

Every case but the reading ones holds an NMOS in a closed substrate ring well away from the shapes under test, so a case fails only the rule it aims at.

| group | cases |
|---|---|
| spacing at and just under the value | M1.e 0.215 and 0.22, M1.f 0.595 and 0.6, M2.e 0.235 and 0.24, M3.f 0.595 and 0.6 with 12 um plates, TM2.bR 4.995 and 5.0 with 6 um lines over 60 um, M4.e and M5.e at 0.235 |
| width and run limits | Metal2 lines 0.39 and 0.395 um wide, runs of 0.995 and 1.005 um at 0.23 um, TopMetal2 runs of 50 and 50.005 um |
| every neighbour | a wide Metal2 line facing a narrow one at 0.23 um, two 12 um Metal2 plates 0.40 um apart, a neighbour stepped from 0.23 to 0.235 um drawn in both orders |
| IND | a TopMetal2 pair 3 um apart with IND (passes and reports what it left out) and without (fails), and a plate under IND but for a window, whose wide part has no edge to judge (fails) |
| Manhattan only | a slanted Metal2 neighbour within reach of a wide line |
| LU.b | an N+ area ending 19.9 and 20.1 um from its tie, the same with a farther tie drawn before or after, a tie without a contact, and an area past the tie's corner at 19.9 and 20.1 um |
| ring | closed substrate and n-well rings, a gap in the Activ, a gap in the Metal1, no device, a MOS, MIM, rppd or inductor outside the ring, and an inductor inside it |
| reading | a missing file, garbage bytes, a truncated GDS, a GDS with no cell and one with two top cells |

## Limits

- The ring rule asks for one ring around every device of the cell. That fits one matched array, but a cell with several arrays in separate rings, such as ota_fd, will fail until the rule groups the devices by array.
- The four cells built today draw no line wider than any limit, so the spacing rules judge no shape in them and pass with a count of zero.
