# Cell kinds

A description names one of seven kinds, `mos`, `diff_pair`, `cascode_mirror`, `res_array`, `cap_array`, `spiral` and `block`. The kind fixes the keys the description takes, the ports of the cell in subcircuit order, how the tiler draws it and what `piploom report` prints for it. This note gives these kind by kind, after the keys and the port that every kind shares.

## Every kind

| key | meaning | unit | allowed |
|---|---|---|---|
| `name` | cell name, used for the GDS top cell, the LEF macro, the subcircuit and the stem of each view's file | | `[a-z][a-z0-9_]*`, at most 64 characters, not a device, model or symbol name of the kit, nor an ngspice keyword |
| `kind` | the kind | | `mos`, `diff_pair`, `cascode_mirror`, `res_array`, `cap_array`, `spiral` or `block` |
| `kit` | the process kit, the only optional key | | `ihp-sg13g2` |
| `guard` | the ring around the cell | | `substrate` or `nwell`, as each kind states |

Every other key is required. Lengths are in um and lie on the 0.005 um grid of "SG13G2 Open Source Layout Rules", section 3.1. Counts are whole numbers. A value outside its range is refused with the rule it breaks. A length of `nan` or `inf`, which TOML allows, is refused as not a finite number.

The file of a description in `cells/` is named after its cell, so `cells/NAME.toml` holds `name = "NAME"`. `piploom layout`, `lef` and `netlist` refuse a description whose file is named otherwise and two descriptions of one cell, so no two descriptions can write one cell's files. The kit's names come from its ngspice libraries, its LVS deck and its schematic symbols, through `scripts/kit_names.sh`, which wrote `src/kit_names.txt`.

### Largest cell and counts

No cell is wider or taller than 1000 um. The filter's largest cells are its capacitor arrays, near 130 um on a side, and the RF group's largest spirals are 800 um (Table 1, geometries 12 to 15). A description that would draw a larger cell is refused with the size it would have.

Each count's maximum is in its kind's table of keys. The reasons are these.

| key | kinds | reason for the maximum |
|---|---|---|
| `fingers` | `mos`, `diff_pair` | keeps one row at the longest gate (10 um) inside the largest cell, 687 um wide for a `mos` (`piploom report tests/cases/input/fingers_at_maximum.toml`) |
| `dummies` | all that have them | more dummies add area and no matching |
| `ratio` | `cascode_mirror` | twice the filter's largest mirror ratio, 1:4 |
| `series` | `res_array` | keeps a string of the narrowest unit inside the largest cell, 324 um wide (`piploom report tests/cases/input/series_at_maximum.toml`) |
| `parallel` | `res_array` | past it one wider unit gives the same with fewer heads |
| `taps` | `res_array` | a 4-bit trim, one bit more than the filter's TRIM[2:0] |
| `c2_units`, `columns` | `cap_array` | keep an array of the least unit inside the largest cell |
| `instance` | `block` | the instances of the least cell that fit side by side inside the largest cell |
| `nets` | `block` | a net for each of the four ports of that many instances of the least cell |

The inductor models take at most 125 turns, the most that the largest cell holds at the least TopMetal2 pitch of TM2.a and TM2.b (2 um and 2 um), and no length over 1000 um. `piploom study` and `piploom inductors` refuse a Table 1 row whose s, w or dout lies under the kit's drawing grid of 0.005 um or over the largest cell, naming the file, the line, the inductor and the column, before any model runs. The grid is no spacing rule, so geometry 8 (s = 1.5 um, under TM2.b) stays a model-only row. `piploom inductors` takes Rs at up to 100 GHz, a decade above the RF group's bands, and a frequency that starts with a hyphen reaches the same check.

The least cell we draw is a `mos` of one NMOS finger 0.3 um by 0.13 um without dummies, 2.670 um by 4.670 um (`tests/cases/block/least.toml`). 374 by 214 of them, 80036, fit inside the largest cell, and with four ports each they make at most 320144 nets.

The last port of every cell but a block is B, the guard ring. It is the substrate for NMOS and rppd and the n-well for PMOS.

`piploom report DESCRIPTION` prints what signoff does not compute, a `name = value` line for each figure. Every kind starts with these two lines.

| line | value | unit |
|---|---|---|
| `width_um` | width of the cell | um |
| `height_um` | height of the cell | um |

## mos

One transistor of one or more fingers in a row, with any dummy fingers at both ends.

### Keys

| key | meaning | unit | allowed |
|---|---|---|---|
| `device` | transistor model | | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `finger_w` | width of one finger | um | 0.15 (Act.a) to 10 |
| `l` | gate length | um | 0.13 (Gat.a1) to 10 |
| `fingers` | working fingers | | 1 to 64 |
| `dummies` | dummy fingers at each end | | 0 to 4 |
| `guard` | ring | | `substrate` for `sg13_lv_nmos`, `nwell` for `sg13_lv_pmos` |

### Ports

| port | net |
|---|---|
| D | drain |
| G | gate |
| S | source |
| B | guard ring and the gates of the dummy fingers |

### Layout

A row of fingers has its source and drain rails on Metal2 below the Activ and its gate rails on Metal2 above it. The diffusions alternate S and D, starting with S. Each diffusion has a column of contacts under a Metal1 strip that drops a Via1 on its rail. The dummy gates have a rail of their own on B, which is tied to the ring. A dummy's diffusions are on the source, never on the drain. An odd finger count ends on the drain, so the Activ is broken after it and the dummies at that end stand on an island of their own.

Fingers narrower than a contact pad (0.30 um) get a contact pad of Activ. The pad keeps Act.c (0.23 um, the drain and source extension of "SG13G2 Open Source Layout Rules", section 5.5) from each gate, so that the diffusion next to the gate is as wide as the finger for that length. A finger width that is an odd multiple of the grid has its middle off the grid, so the pads sit on the grid point just below it (`nmos_min` and `pmos_min` are drawn at that size).

The `diff_pair` and `cascode_mirror` kinds draw their rows in the same way.

### Report

| line | value | unit |
|---|---|---|
| `gate_area_um2` | working gate area, Activ under GatPoly with the dummy gates left out | um2 |

## diff_pair

Two matched transistors A and B, built from units of two fingers around one drain.

### Keys

| key | meaning | unit | allowed |
|---|---|---|---|
| `device` | transistor model | | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `finger_w` | width of one finger | um | 0.15 (Act.a) to 10 |
| `l` | gate length | um | 0.13 (Gat.a1) to 10 |
| `fingers` | working fingers of each side | | 4 to 64, a multiple of 4 for both patterns |
| `pattern` | placement of the units | | `interdigitated` or `common_centroid` |
| `sources` | one source net, or a source net for each side | | `common` or `split` |
| `dummies` | dummy fingers at each row end | | 1 to 4 |
| `guard` | ring | | `substrate` for `sg13_lv_nmos`, `nwell` for `sg13_lv_pmos` |

A finger count that cannot be centred is refused. Both patterns need an even number of two-finger units a side, so fingers is a multiple of 4: 4, 8, 12 and so on up to 64.

### Ports

With `sources = "common"` the ports are DA DB GA GB S B. With `sources = "split"` they are DA DB GA GB SA SB B.

| port | net |
|---|---|
| DA | drain of side A |
| DB | drain of side B |
| GA | gate of side A |
| GB | gate of side B |
| S | common source (`sources = "common"`) |
| SA | source of side A (`sources = "split"`) |
| SB | source of side B (`sources = "split"`) |
| B | guard ring and the gates of the dummy fingers |

### Layout

An interdigitated pair is one row, alternating units mirrored about the row's middle: ABBA for two units a side, ABAB BABA for four. A common-centroid pair has two rows, ABBA repeated in the bottom row and its complement BAAB above it. Either way both sides share one centroid in x and in y.

Every A net and its B net carry the same metal on every layer and the same via count. The rails lie in the order SA, SB, DA, DB (or S, DA, DB) below the Activ and GA, GB, B above it. The Metal1 strips of both nets of a matched pair reach as far as the farther of their two rails, so each strip of an A net has the length of the strips of its B net and passes under the other net's rail. The two rows of a common-centroid pair are joined net by net with Metal3 straps, the A nets to the left of the rows and the B nets to the right, each pair at the same distance. A common source gets a strap on both sides.

Neighbouring units share their source diffusion where their source nets agree. With split sources the Activ is broken at every boundary between an A unit and a B unit, so the two sources never share a diffusion, and each side has its own Metal2 source rail.

### Report

| line | value | unit |
|---|---|---|
| `gate_area_um2` | working gate area of both sides, with the dummy gates left out | um2 |

## cascode_mirror

A cascoded current mirror of ratio 1:`ratio`, with a mirror row and a cascode row.

### Keys

| key | meaning | unit | allowed |
|---|---|---|---|
| `device` | transistor model | | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `ratio` | output current over input current | | 1 to 8 |
| `mirror_finger_w` | finger width of the mirror devices | um | 0.15 (Act.a) to 10 |
| `mirror_l` | gate length of the mirror devices | um | 0.13 (Gat.a1) to 10 |
| `cascode_finger_w` | finger width of the cascode devices | um | 0.15 (Act.a) to 10 |
| `cascode_l` | gate length of the cascode devices | um | 0.13 (Gat.a1) to 10 |
| `dummies` | dummy fingers at each row end | | 1 to 4 |
| `guard` | ring | | `substrate` for `sg13_lv_nmos`, `nwell` for `sg13_lv_pmos` |

### Ports

| port | net |
|---|---|
| IN | input, which drives the mirror gates and is the input cascode's drain |
| OUT | output, the drain of the output cascode |
| VC | gates of both cascodes |
| S | sources of the mirror devices |
| B | guard ring and the gates of the dummy fingers |

### Layout

The mirror row sits below the cascode row, and both rows are centred on one vertical line. Each unit is two fingers around one drain. An even ratio takes one input unit and an odd ratio two, and each input unit has `ratio` output units. The output units sit in equal numbers on both sides of the input units in each row, so both share one centroid. In the cascode row every unit is an island of Activ of its own, so that each sees a break or a dummy on both sides. The source rail of the mirror row is doubled on Metal3 and joined to it at both ends, so that it is fed from both ends. The nodes between the mirror and the cascode devices are internal, and the rails of nets in both rows are joined with Metal3 straps to the left of the rows.

### Report

| line | value | unit |
|---|---|---|
| `gate_area_um2` | working gate area of both rows, with the dummy gates left out | um2 |

## res_array

A string of identical `rppd` units from A with taps along it, such as the trimmed Ra and Rdeg.

### Keys

```toml
name = "res_trim"
kind = "res_array"
unit_w = 3.0            # um, GatPoly width
unit_l = 0.555          # um, SalBlock length
series = 67             # units from A to the last tap
parallel = 1            # units side by side at each position
dummies = 1             # per end
taps = 8
tap_low = 0.80
tap_high = 1.25
guard = "substrate"
```

| key | meaning | unit | allowed |
|---|---|---|---|
| `unit_w` | GatPoly width of a unit | um | 0.5 (Rppd.a) to 20 |
| `unit_l` | SalBlock length of a unit | um | 0.5 (Rppd.e) to 50 |
| `series` | positions in series from A to the last tap | | 1 to 400 |
| `parallel` | units side by side at each position | | 1 to 8 |
| `dummies` | dummy units at each end | | 0 to 4 |
| `taps` | taps T0 to T(taps - 1) | | 2 to 16 |
| `tap_low` | ratio of T0 to the nominal value | | above 0 and at most 4 |
| `tap_high` | ratio of the last tap to the nominal value | | above `tap_low` and at most 4 |
| `guard` | ring | | `substrate` |

Tap k sits after n_k positions from A, n_k being the nearest whole number to series x (tap_low / tap_high) x (tap_high / tap_low)^(k / (taps - 1)). The last tap is then the whole string, and the nominal value, where a tap would read 1, is series / tap_high positions. A description is refused when T0 would sit after no position at all or when two taps would sit after the same number of positions.

### Ports

| port | net |
|---|---|
| A | start of the string |
| T0 to T(taps - 1) | the taps, in order along the string |
| B | guard ring, and both heads and the body of every dummy unit |

### Layout

A resistor string is a row of rppd units at a fixed pitch, each a GatPoly strip under pSD and EXTBlock with a row of contacts at both heads. One SalBlock covers the bodies of all units, and its length is the unit's l. Neighbouring positions are joined head to head on Metal1, alternately at the top and at the bottom, so the string runs left to right. Each of A and the taps has a Metal2 rail that runs from its via to the nearer side of the array, where its pin sits.

Dummies sit at both ends. They stay in the netlist with both heads and the body on B, so that a simulation of the netlist holds every drawn unit. LVS drops them as shorted dummies. The netlister writes one `rppd` line for each unit, with the bend count `b=0`.

### Report

The unit's resistance is worked out from the target sheet resistance, line width delta and metal-to-body resistance of each head in "SG13G2 Open Source Process Specification", section 2.8. A tap's resistance adds the Metal1 head bars between its positions. A bar's resistance is the Metal1 sheet resistance (0.110 ohm per square, the typical figure of the kit's Magic extraction rules) over the run from the middle of one position's units to the middle of the next, one unit pitch for each parallel unit, and the bar's height of 1 um. The bars at A and at the tap, from which the current leaves in the middle, and the Metal2 rails are left out. For `res_trim` a bar is 0.363 ohm, 0.5 % of a unit. Each tap gets four lines, `t0_units` to `t0_target` for T0 and so on.

| line | value | unit |
|---|---|---|
| `unit_ohm` | resistance of one unit | ohm |
| `heads_pct` | the two heads' share of a unit | % |
| `link_ohm` | the Metal1 head bar between two positions | ohm |
| `nominal_ohm` | the nominal value, series / tap_high positions | ohm |
| `tK_units` | positions from A to tap K | |
| `tK_ohm` | R(A to TK) | ohm |
| `tK_ratio` | R(A to TK) over the nominal value | |
| `tK_target` | the geometric target of tap K | |
| `worst_ratio_error_pct` | the largest error of a tap ratio against its target | % |
| `worst_ratio_tap` | the tap with that error | |
| `worst_step_error_pct` | the largest error of a step against the geometric step | % |
| `worst_step_taps` | the two taps of that step | |

### Heads and drift

The heads of a `res_trim` unit are 32.71 % of its 71.34 ohm. We hold them to at most 5 %, so that the heads' own temperature coefficient does not set the string's, and `res_trim` misses that. It is listed in `signoff/pending` as `miss:res_trim_heads`, and `tests/res_array.rs` holds the row to the figure.

The heads' share is 70 / (260 l w / (w + 0.006) + 70) with l and w in um, so 5 % needs a unit at least 5.13 um long at any width. Such a unit is at least (260 x 5.13 + 70) / w ohm, 70 ohm at the tiler's widest unit of 20 um. The taps stay within 1 % of their targets only with about 67 positions, and a 3.83 kohm nominal value then leaves 71 ohm for each. Narrower units raise the unit's resistance and leave too few positions for the taps. We tried three units of 5.2 um, each described in `tests/cases/res_heads/` and run through `piploom report`, and each gives up one thing the string needs.

| attempt | unit | series | heads | nominal | worst tap error | cell | gives up |
|---|---|---|---|---|---|---|---|
| today | 3 um by 0.555 um | 67 | 32.71 % | 3842.8 ohm | 0.649 % | 229.7 um by 10.5 um | the heads |
| wide | 20 um by 5.2 um | 67 | 4.92 % | | | 1402.7 um by 15.2 um, refused | the area, over the largest cell and 71 % of the specification's 30000 um2 for one string |
| long | 3 um by 5.2 um | 67 | 4.93 % | 25377 ohm | 0.650 % | 229.7 um by 15.2 um | the nominal value of Ra and Rdeg |
| short | 3 um by 5.2 um | 10 | | | | refused | the taps, T1 and T2 fall on one position |

`each_attempt_at_short_heads_gives_up_width_value_or_taps` in `tests/res_array.rs` holds these figures. We keep the present unit, whose heads stay a listed miss, until the filter's area budget shows which of the three to give up.

From 27 to 125 C at tt, R(A to T7) of `res_trim` moves from 4773.2 to 4693.5 ohm in ngspice, a drift of -1.67 %. The plan's fc budget assumed +1.9 %. The run is `drift_from_27_to_125_c` in `tests/res_simulation.rs` (`cargo test --release --test res_simulation -- --nocapture`), which holds the drift to that figure within 0.1 %.

## cap_array

Two floating capacitors of `cap_cmim` units, C1 and C2 = C1 / 2, as the gm-C filter integrates on. Half the units of each capacitor have the top plate on P and half on N, so that both ends carry the same bottom-plate parasitic. The four groups (C1 top-P, C1 top-N, C2 top-P, C2 top-N) each sit point symmetric about the array centre.

### Keys

```toml
name = "cap_c1c2"
kind = "cap_array"
unit_w = 11.13          # um, MIM of one unit
unit_l = 11.13          # um
c2_units = 8            # C1 gets twice as many
columns = 6             # of the working array, rows follow
dummies = 1             # rings of dummy units
guard = "substrate"
```

| key | meaning | unit | allowed |
|---|---|---|---|
| `unit_w` | MIM width of one unit | um | 1.14 (MIM.a) to 100 |
| `unit_l` | MIM length of one unit | um | 1.14 (MIM.a) to 100 |
| `c2_units` | units of C2, C1 getting twice as many | | 1 to 240, with 3 `c2_units` / `columns` a whole even number |
| `columns` | columns of the working array | | 6 to 48, a multiple of 6 |
| `dummies` | rings of dummy units | | 1 to 4 |
| `guard` | ring | | `substrate` |

The working array has rows = 3 `c2_units` / `columns`.

- Each column splits into an upper and a lower half. The upper halves, left to right, repeat the group order C1 top-P, C2 top-P, C1 top-N, C1 top-P, C2 top-N, C1 top-N. The lower half of column j holds the group of the upper half of column (columns - 1 - j).
- So `columns` is a multiple of 6, and the rows must be a whole even number. Other values are refused as impossible to centre.
- A unit is refused under MIM.a (1.14 um a side), under MIM.f (1.30 um2) or over MIM.g (5625 um2).
- An array is refused when its MIM, dummies included, passes MIM.gR (174800 um2). The kit's deck checks that recommended limit on every cell, so even the smallest array of units at MIM.g cannot be signed off.

### Ports

| port | net |
|---|---|
| C1P | P end of C1 |
| C1N | N end of C1 |
| C2P | P end of C2 |
| C2N | N end of C2 |
| B | guard ring, the Metal4 shield and both plates of every dummy unit, which goes to ground |

### Layout

The bottom plates of a half column are one Metal5 plate over a Metal4 shield on B. Their top plates, reached through Vmim, are one TopMetal1 pad. The pad runs into a TopMetal1 strap in the gap on its right, and the plate runs into a Metal5 line in the gap on its left. Upper halves leave the array upwards and lower halves downwards, between the dummies. Above and below the array the lines rise onto TopMetal1 and drop on four Metal5 buses, whose order swaps P and N between top and bottom. Returns join each port's two buses, P ports on the right and N ports on the left. Nothing but a unit's own top plate lies over it, and nothing is drawn on TopMetal2.

Dummy units are joined in stacks, with a tab on the outward side where TopVia1 ties their top plates and stacked Via4s tie their bottom plates to the shield. The shield is cut into stripes under 20 um, each tied to both side bars of the substrate ring.

LVS drops the dummies, which are shorted, from both sides and does not count them. The netlister still writes one line for each of them, and `tests/cells.rs` holds their count to the drawn units.

### Report

| line | value | unit |
|---|---|---|
| `c1_pf` | C1, the floating value between C1P and C1N | pF |
| `c2_pf` | C2, the floating value between C2P and C2N | pF |

The values come from the area capacitance CMIMA of 1.5 fF/um2 and the perimeter capacitance CMIMP of 40 aF/um in "SG13G2 Open Source Process Specification", section 2.12. The kit's `cap_cmim` model carries the same values. Plate and wiring parasitics are left to signoff's extraction.

`tests/cap_sim.rs` checks these against a second simulation. It runs ngspice on the netlisted cell with the kit's models at the typical corner, drives P and N with +0.5 V and -0.5 V at 1 MHz, and holds each reported value within 5 % of the measured one. It writes the comparison to `target/tmp/cap_sim_agree/comparison.md`, and it fails when ngspice, `PDK_ROOT` or the models are missing.

## spiral

A square spiral inductor on TopMetal2 for the RF group, of whole or half turns. It winds inwards from LA. Its inner end drops through a TopVia2 array onto a TopMetal1 underpass, which runs under the turns to LB. Both leads leave the bottom side, and the cell carries the marker set of the kit's `inductor2`.

### Keys

```toml
name = "spiral_g03"
kind = "spiral"
s = 5.0                 # um, space between turns
w = 5.0                 # um, width of a turn
dout = 100.0            # um, outer size
n = 3                   # turns, whole or half
```

| key | meaning | unit | allowed |
|---|---|---|---|
| `s` | space between neighbouring turns | um | 2.00 (TM2.b) and up |
| `w` | width of a turn, the outer lead and the underpass | um | 2.00 (TM2.a) to 30 (Slt.c) |
| `dout` | outer size of the turns | um | inside the largest cell |
| `n` | turns | | 1 to 125, in steps of 0.5 |

- din = dout - 2 n w - 2 (n - 1) s must be above zero.
- The underpass needs din of at least w + s, so that its TopMetal1 band from the inner end fits the opening above the innermost turn.
- The underpass column, in the middle of the spiral, must keep s from the outer lead.
- The kit's extra deck applies Slt.c inside IND too, although the rules waive slits there (Slt.e2), so w stops at 30 um.

### Ports

| port | net |
|---|---|
| LA | outer end, on TopMetal2 |
| LB | inner end, on TopMetal1 |
| B | substrate guard ring |

### Layout

In the spiral's own frame the outer turn's first side runs along the bottom from (0, 0) to (dout, w). The winding turns left and steps inwards by w + s on the left side, as Table 1's geometries are defined, so each side i is dout - w - (w + s) floor((i - 1) / 2) long on its centreline. A spiral of n turns has 4 n sides.

- The outer lead leaves the first side one width in from its corner, straight down. A lead flush with the corner touches a side of the core's box, which the kit's LVS deck reads as d = 0.
- The inner end is a w by w square at the end of the last side, filled with a TopVia2 array by TV2.a, TV2.b and the 0.5 um enclosures of TV2.c and TV2.d. A TopMetal1 band of width w runs from it to a column in the middle of the spiral, which runs down under the turns to LB.
- IND, PWell block (46/21), NoRCX (148/0) and nofill (datatype 23) on Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 cover the spiral and a keep-out of 5 um around it. The rules set no keep-out for IND, so we take TM2.bR, the space a neighbour's wide TopMetal2 must keep outside IND.
- GatPoly nofill is cut into tiles of at most 400 um a side, 0.5 um apart, for GFil.i. The deck merges touching shapes before it measures them, and the gap is under GFil.b, so no filler fits in it. `spiral_tiled`, a 420 um marker, holds four tiles.
- The leads run 2 um beyond IND. IND pin boxes (27/2) on them touch the edge of IND and carry the texts LA and LB (27/25), and a TEXT label (63/0) `inductor2` sits at the centre, as the kit's LVS deck needs to extract the device.
- A substrate ring, 0.6 um clear of the markers and leads, ties B.

`scripts/readback.py` measures turns, width, spacing and dout from each GDS and traces LA to LB over TopMetal2, TopVia2 and TopMetal1 (`make readback`). Its cases are in `tests/cases/readback/`.

### Netlists

The schematic holds one device as the kit's LVS deck extracts it, with the true sizes: d is din and nr_r the turns. Ls and Rs ride on the same line for the model in `models/inductor2.spice`, the series branch of the lumped network. The kit has no inductor model.

```
XL1 LA LB B inductor2 w=5u s=5u d=50u nr_r=3 ls=9.424214e-10 rs=3.716816e0
```

`piploom extracted` writes the spiral's own extracted netlist into `build/lumped/`: the same device with Cox, Csi and Rsi, half at each terminal. signoff takes it in place of Magic's extraction, which cannot extract an inductor.

The kit's deck counts TopMetal2 pieces for nr_r and takes d as the core's outer size less 2 nr_r w, so it reads every one-underpass square spiral as nr_r = 1. Each spiral's lvs item stays open in `signoff/pending` with what the deck read, and the read-back stands in for turns, width and spacing.

### Report

| line | value | unit |
|---|---|---|
| `turns`, `w_um`, `s_um`, `dout_um` | the described spiral | |
| `dout_drawn_um` | TopMetal2 extent in x of the drawn cell | um |
| `din_um` | inner size | um |
| `ls_nh` | Ls, the Greenhouse sum | nH |
| `rs_ohm` | Rs at 1 GHz: the turns, the underpass from the inner end to the outer edge, and the TopVia2 array | ohm |
| `rs_underpass_ohm` | the underpass and vias alone | ohm |
| `cox_ff`, `csi_ff`, `rsi_ohm` | the oxide and substrate branches | fF, fF, ohm |

The network is described in `doc/inductor_network.md`. TopMetal1 is 18 mohm/sq and 2 um thick, and a TopVia2 is 1.1 ohm, from the kit's Magic extraction rules. The leads below the turns are left out of Rs.

`rs_of_geometry_3_matches_the_hand_calculation` in `tests/spiral.rs` works Rs of `spiral_g03` by hand, 3.717 ohm. `lumped_cox_against_magic` compares Cox with the capacitance Magic extracts from the drawn `spiral_g03` in `signoff extract`. Cox is 78.24 fF and Magic's 16.85 fF, so ours is 4.64 times Magic's. The fringe term counts both edges of every turn as if it stood alone, while turns 5 um apart under 11.2 um of oxide shield most of each other's fringe. Magic's figure on a straight 900 um line was 71 fF (`tests/inductor_lumped.rs`), so the shielding is the difference.

## block

A cell made of other cells of the library, held by reference. Its netlist calls the subcircuit of each instance and never copies the instance's devices. A block may hold other blocks.

### Keys

```toml
name = "ota_fd"
kind = "block"
ports = ["VDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN"]

[[instance]]
name = "pair"
cell = "ota_pair"

[[instance]]
name = "load_a"
cell = "ota_load"

[nets]
VOUTP = ["pair.DA", "load_a.D"]
VDD = ["load_a.S", "load_a.B"]
```

| key | meaning | unit | allowed |
|---|---|---|---|
| `ports` | the ports of the block in subcircuit order | | at least one, each `[A-Z][A-Za-z0-9_]*`, not an ngspice keyword, named once |
| `instance` | one `[[instance]]` table for each instance, in netlist order | | 1 to 80036 |
| `instance.name` | name of the instance | | the cell name rule of every kind, once in the block |
| `instance.cell` | the cell the instance calls | | a cell of the library other than the block |
| `nets` | each net with the list of `instance.PORT` members it joins | | 1 to 320144 nets, named as ports |

Each port of the block is also a net, so it is a key of `[nets]`. A net that is no port of the block is an inner net. The block has no `guard`, and its last port need not be B.

### Library

A block is parsed alone and then checked against the other descriptions given to the same command, its library. `piploom netlist` takes a block with every cell it holds, in any order, and blocks that hold blocks. `piploom netlist cells/ota_fd.toml build/spice` alone is refused, naming the first instance whose cell is missing.

### Refusals

Each refusal is one line that names the file and the block, then the key with its value, the instance and the port where they apply, and the rule.

```
tests/cases/block/across_nets_twice.toml: in block across_nets_twice, nets.S = "left.G" is refused (port G of instance left is named twice, in nets G and S, and each port of an instance joins one net)
```

- An instance port named in two nets, or twice in one net.
- An instance port in no net.
- A member whose port the instance's cell does not have. The message lists the ports the cell has.
- An instance of a cell that is not in the library, an instance of the block itself, and a cycle of blocks through any number of others. A cycle is refused at the first of its blocks on the command line, with the path around it.
- Two instances of one name, a block port named twice and a block port with no net.
- An inner net of fewer than two members, and a port that joins no member.
- A member that is not `instance.PORT`, or that names no instance of the block.
- A port or net whose name breaks the rule, or is an ngspice keyword such as GND, which ngspice takes as its ground.
- Two ports or nets whose names differ only in case. ngspice reads names without case and would join them.
- More instances or nets than the maxima of the table above.

### Netlist

The subcircuit has the ports of the block in the order of `ports`. One subcircuit call follows for each instance, in the order of the description: `X` and the instance name, the net of each port of the instance's cell in the cell's port order, then the cell. No line carries `m=`. `stage` of `tests/block.rs` holds an input pair, a tail mirror and two loads.

```
.subckt stage VDD VSS VINP VINN VOUTP VOUTN IBIAS VCASC
Xpair VOUTP VOUTN VINP VINN SOURCE SOURCE VSS ota_pair
Xtail IBIAS SOURCE VCASC VSS VSS mirror_nmos
Xload_a VOUTP VDD VDD VDD nmos_unit
Xload_b VOUTN VDD VDD VDD nmos_unit
.ends
```

### Layout

The layout walk of a block is not built yet. It comes with the transconductor's layout. Until then `piploom layout`, `piploom lef` and `piploom report` refuse a block with one line, before any file is written or figure printed, and `make views` gives the layout and LEF targets every description but the blocks, found by a line `kind = "block"`. The netlist target takes every description.
