# Matching script

`scripts/matching.py` reads each GDS it is given, together with the description of the same cell, and measures how well the matched devices of the cell share a centroid and how equal the metal of their matched nets is. The kind in the description decides which devices form a group and which nets are matched. The GDS decides nothing but the geometry.

For each group the script prints the centroid of each member, weighted by gate area or by MIM plate area, and the offset of the second member from the first in x and in y. For each pair of matched nets it prints the merged metal area of both nets on every metal layer where either has metal. The report closes each cell with its worst offset and its worst metal difference.

| limit | value | fails when |
|---|---|---|
| centroid offset | 0.005 um, one step of the grid of "SG13G2 Open Source Layout Rules" section 3.1 | the offset in x or in y exceeds it |
| metal difference | 5 % | on any layer, the larger area of a matched pair passes the smaller by more than 5 % of the smaller |

Both limits are judged in exact arithmetic on the database units, so an offset of exactly one grid step or a difference of exactly 5 % passes.

## Running it

```
make matching         # every GDS in build/gds, against cells/CELL.toml
make matching-test    # the committed test shapes
make check            # cargo test, the rule and matching scripts and their tests, then signoff
```

The script takes `--cells FOLDER`, the folder of the descriptions, and looks up `CELL.toml` there for `CELL.gds`. Each file gets a title line with its top cell and kind. Centroids and worst figures follow as plain lines, and every judged figure as a line with `pass` or `fail`. The last line is the one verdict of the run.

| exit | last line | meaning |
|---|---|---|
| 0 | `MATCHING PASS` | every figure passed in every file |
| 1 | `MATCHING FAIL` | a figure failed, a net or a member was missing, or a file could not be read |
| 2 | `MATCHING FAIL` | no file was given |

## Groups of each kind

| kind | group | members | matched nets |
|---|---|---|---|
| `diff_pair` | pair | A, the gates on GA, and B, the gates on GB | DA and DB, GA and GB, and SA and SB when `sources = "split"` |
| `cascode_mirror` | mirror row | input, the devices from X1 to S, and output, the devices from X2 to S | none |
| `cascode_mirror` | cascode row | input, the devices from IN to X1, and output, the devices from OUT to X2 | none |
| `cap_array` | array | C1, the MIM on C1P and C1N, and C2, the MIM on C2P and C2N | C1P and C1N, C2P and C2N |
| `mos`, `res_array` | none | | |

A cell of a kind without groups is reported as such and passes, since there is nothing to judge in it. A kind that the script does not know fails.

## Finding the groups

We flatten the top cell and extract its nets with KLayout's LayoutToNetlist. The conductors are the diffusion (Activ outside GatPoly), GatPoly and Cont, then Metal1 up through the vias to TopMetal1, and MIM through Vmim. MIM is not joined to Metal5, because the two plates of a capacitor meet only through its dielectric. Nets are named by the labels on the pin shapes, datatype 2 of Metal1, Metal2, Metal3 and Metal5.

A MOS device extraction on the same nets gives each transistor its gate net, its two diffusion nets and its gate area, GatPoly over Activ. Each transistor is one finger. The members of a pair are the transistors whose gate lies on GA or on GB, so the dummies, whose gates lie on B, belong to neither.

The mirror's internal nets carry no label, so we find them by connectivity. X1 is the one net at the other end of every transistor with a diffusion on IN, and X2 the same for OUT. A transistor then belongs to a member by both of its diffusion nets. The dummies have both ends on one net and so belong to no member. The mirror fails when IN, OUT or S is missing, when the transistors on IN or on OUT reach more than one other net, when that net carries a label, or when X1 and X2 are one net.

A capacitor's members are the MIM plates whose net, reached through Vmim and TopMetal1, is one of its two ports.

A named net fails when no label carries it, when its label sits on two unconnected nets, or when it is one net with another port.

## Special cases

- A member with no gate or no plate fails, and so does its group's offset, which is then not measured. So a cell of a kind with groups never passes without a measured offset.
- A layer where one net of a matched pair has metal and the other has none fails, and counts as the worst difference of all.
- A file fails with a `read` line when the GDS is missing, has no GDS header, stops the reader or holds other than one top cell. It also fails when the description is missing or unreadable, lacks `name` or `kind`, names another cell than the GDS top cell, or gives `sources` other than `common` or `split` to a pair. An error while judging prints a `crash` line and fails.
- Where two figures tie for the worst, the report names the one it lists first, so the same geometry gets the same report in any order of its shapes.

## Limits

- Metal is compared as the total area of a net on each layer. Where a long strap of a net is balanced by a short one of the same net elsewhere on the layer, the areas agree although the routes differ. Vias, contacts, GatPoly and pin shapes are not counted.
- A mirror carries no matched metal, and the script does not check that the outputs hold `ratio` times the inputs' gate area. It prints both areas.
- A capacitor's centroid is taken from its top plates only. Bottom plates on Metal5 are part of the matched metal of the nets but not of the centroid.
- A dummy whose two diffusions lie on different nets of a member, such as X1 and S, would be counted as part of that member. The tiler puts both ends of every dummy on one net today.
- The script knows its kinds itself. A new kind fails as unknown until its groups are added here.

## Tests

`tests/matching_test.py` writes the test shapes into `build/matching_cases/` with `tests/cases/matching/shapes.py`, runs the script on each file with the descriptions in `tests/cases/matching/cells/` and compares the result with `tests/cases/matching/expected.toml`. It holds the exit code, the last line, the exact set of failing figures, and every figure and worst figure that a case gives. A passing case of a kind with groups must show a measured offset, and a kind without groups must judge nothing. Its last line is `N passed, N failed`.

The pairs are one row of four units with A's rails below the row and B's above it, each as far from the middle of the Activ as its partner, so that both sides carry the same metal unless a case changes it.

| group | cases |
|---|---|
| centroid | a pair drawn ABAB (fails with x 3.4 um, worked by hand in `expected.toml`) and ABBA (passes), a mirror row off by 0.005 um (passes) and by 0.0075 um (fails), a capacitor plate moved 0.1 um (fails) |
| metal | B's gate strap 4 % longer (passes), 5 % (passes), 5.2 % (fails) and 10 % longer (fails, with both Metal2 areas worked by hand) |
| worst figure | two mirror rows of unequal offset and two matched net pairs of unequal metal, each with the worse one listed first and last |
| nets | a pair without labels, split sources described but common sources drawn, rails without transistors, and GA shorted to GB |
| kinds | a matched pair with split sources, a matched mirror with dummies on X2, a matched capacitor row, and a `mos` and a `res_array` cell, which judge nothing |
| reading | a missing GDS, garbage bytes, a truncated GDS, no cell, two top cells, a missing, garbled or misnamed description, and an unknown kind |
