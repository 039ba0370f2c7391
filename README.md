# piploom

piploom compiles typed cell descriptions into layout, abstract and netlist views on IHP SG13G2 at 1.2 V. A description is a TOML file in `cells/`. The tiler writes GDS (gds21) and LEF (lef21), and the netlister writes the ngspice subcircuit that LVS holds the layout to. The two are separate walks of the same description.

## Set-up

```
make          # builds the crate, every view of every cell into build/ and doc/inductor_study.md
make rules    # the layout rule script on every GDS in build/gds
make check    # cargo test, the rule script and its tests, then signoff run signoff/piploom.toml, then prints signoff/pending
```

`make check` is the project's test command, and `.ci/run` calls it after installing what it needs. The layout rule script and its tests are described in `doc/rules.md`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and LEF checks of every cell, the specification's rows and the planted faults |
| Rust and cargo | the crate |
| ngspice, Magic, netgen, KLayout | run by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | layers, rules and device models |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/piploom.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet. No release is cut while that list holds a row.

## Cells

| cell | kind | devices |
|---|---|---|
| `nmos_unit` | `mos` | `sg13_lv_nmos`, 4 fingers of 2 um by 0.5 um, one dummy at each end, substrate ring |
| `pmos_unit` | `mos` | `sg13_lv_pmos`, 4 fingers of 2 um by 0.5 um, one dummy at each end, n-well ring |
| `nmos_min` | `mos` | `sg13_lv_nmos`, 2 fingers of 0.155 um by 0.13 um, the smallest size on an odd grid step, with contact pads |
| `pmos_min` | `mos` | `sg13_lv_pmos`, 3 fingers of 0.155 um by 0.13 um, two dummies at each end |
| `pair_interdigitated` | `diff_pair` | NMOS, ABAB units, common source, 4 fingers of 2 um by 0.5 um a side |
| `pair_common_centroid` | `diff_pair` | NMOS, ABBA over BAAB, split sources, 8 fingers of 2 um by 1 um a side (the filter's input pair) |
| `mirror_nmos` | `cascode_mirror` | NMOS, 1:4, mirror fingers of 2 um by 2 um, cascode fingers of 2 um by 1 um, output units on both sides of the input (the filter's tail sources) |
| `mirror_pmos` | `cascode_mirror` | PMOS, 1:2, mirror fingers of 4 um by 2 um, cascode fingers of 4 um by 1 um (the filter's load sources) |
| `res_trim` | `res_array` | `rppd`, 67 units of 3 um by 0.555 um in series, 8 taps, one dummy at each end (the trimmed Ra and Rdeg) |
| `cap_c1c2` | `cap_array` | `cap_cmim`, 24 units of 11.13 um by 11.13 um in 6 columns and 4 rows, one ring of dummies, C1 = 3.00 pF and C2 = 1.50 pF floating (the filter's integrating capacitors) |

Every cell sits in its guard ring, and every port is labelled on metal in the top cell.

## Descriptions

```toml
name = "pair_common_centroid"
kind = "diff_pair"
device = "sg13_lv_nmos"
finger_w = 2.0          # um
l = 1.0                 # um
fingers = 8             # per side
pattern = "common_centroid"
sources = "split"
dummies = 1             # per row end
guard = "substrate"
```

A resistor string is described by its unit and its taps:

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

Tap k sits after n_k positions from A, n_k being the nearest whole number to series x (tap_low / tap_high) x (tap_high / tap_low)^(k / (taps - 1)). The last tap is then the whole string, and the nominal value, where a tap would read 1, is series / tap_high positions. A description whose taps fall on the same position or before the first one is refused.

A cap array is described by its unit and its counts:

```toml
name = "cap_c1c2"
kind = "cap_array"
unit_w = 11.13          # um, MIM of one unit
unit_l = 11.13          # um
c2_units = 8            # C1 gets twice as many
columns = 6             # of the working array; rows follow
dummies = 1             # rings of dummy units
guard = "substrate"
```

Every key is required except `kit`, which can only name `ihp-sg13g2`. An unknown key, a missing key or a value that breaks a rule is refused with a message that names the key, the value and the rule, and nothing is written:

```
cells/pair_in.toml: finger_w = 0.145 is under Act.a (minimum 0.150 um)
```

## Ports

| kind | ports, in subcircuit order |
|---|---|
| `mos` | D G S B |
| `diff_pair`, common source | DA DB GA GB S B |
| `diff_pair`, split sources | DA DB GA GB SA SB B |
| `cascode_mirror` | IN OUT VC S B |
| `res_array` | A T0 ... T(taps - 1) B |
| `cap_array` | C1P C1N C2P C2N B |

B is the guard ring: the substrate for NMOS and rppd, the n-well for PMOS. Dummy gates and both heads of every dummy resistor are tied to it. In a cap array B is also the Metal4 shield and both plates of every dummy unit, and it goes to ground.

## Layout

A row of fingers has its source and drain rails on Metal2 below the Activ and its gate rails on Metal2 above it. Each diffusion has a column of contacts under a Metal1 strip that drops a Via1 on its rail. Fingers narrower than a contact pad get a contact pad of Activ. A common-centroid pair has two rows, joined net by net with Metal3 straps. With split sources the Activ is broken at every boundary between an A unit and a B unit, so the two sources never share a diffusion.

A cascode mirror has its mirror row below its cascode row. The output units sit in equal numbers on both sides of the input units in each row, so both share one centroid. An odd ratio takes two input units. The input IN drives the mirror gates and is the input cascode's drain, and VC biases both cascodes.

A resistor string is a row of rppd units at a fixed pitch, each a GatPoly strip under pSD and EXTBlock with a row of contacts at both heads. One SalBlock covers the bodies of all units, and its length is the unit's l. The netlister writes one `rppd` line for each unit, with the bend count `b=0`. Neighbouring positions are joined head to head on Metal1, alternately at the top and at the bottom, so the string runs left to right. Each of A and the taps has a Metal2 rail that runs from its via to the nearer side of the array, where its pin sits. Dummies sit at both ends. They stay in the netlist with both heads and the body on B, so that a simulation of the netlist holds every drawn unit. LVS drops them as shorted dummies.

`piploom report DESCRIPTION` prints what signoff does not compute: the cell's width and height and, for MOS cells, the working gate area. For a resistor string it prints the unit's resistance and, for every tap, its positions from A, R(A to Tk) in ohm, its ratio to the nominal value and its geometric target. It ends with the tap ratio furthest from its target and the step furthest from the geometric step. The unit is worked out from the target sheet resistance, line width delta and metal-to-body resistance of each head in "SG13G2 Open Source Process Specification", section 2.8. The Metal1 between heads and the rails are left out.

## Cap arrays

A cap array holds two floating capacitors of `cap_cmim` units, C1 and C2 = C1 / 2, as the gm-C filter integrates on. Half the units of each capacitor have the top plate on P and half on N, so that both ends carry the same bottom-plate parasitic. The four groups (C1 top-P, C1 top-N, C2 top-P, C2 top-N) each sit point symmetric about the array centre.

- Each column splits into an upper and a lower half. The upper halves, left to right, repeat the group order C1 top-P, C2 top-P, C1 top-N, C1 top-P, C2 top-N, C1 top-N. The lower half of column j holds the group of the upper half of column (columns - 1 - j).
- So `columns` is a multiple of 6, and rows = 3 `c2_units` / `columns` must be a whole even number. Other values are refused as impossible to centre.
- A unit is refused under MIM.a (1.14 um a side), under MIM.f (1.30 um2) or over MIM.g (5625 um2).
- An array is refused when its MIM, dummies included, passes MIM.gR (174800 um2). The kit's deck checks that recommended limit on every cell, so even the smallest array of units at MIM.g cannot be signed off.

The bottom plates of a half column are one Metal5 plate over a Metal4 shield on B. Their top plates, reached through Vmim, are one TopMetal1 pad. The pad runs into a TopMetal1 strap in the gap on its right, and the plate runs into a Metal5 line in the gap on its left. Upper halves leave the array upwards and lower halves downwards, between the dummies. Above and below the array the lines rise onto TopMetal1 and drop on four Metal5 buses, whose order swaps P and N between top and bottom. Returns join each port's two buses, P ports on the right and N ports on the left. Nothing but a unit's own top plate lies over it, and nothing is drawn on TopMetal2. Dummy units are joined in stacks, with a tab on the outward side where TopVia1 ties their top plates and stacked Via4s tie their bottom plates to the shield. The shield is cut into stripes under 20 um, each tied to both side bars of the substrate ring.

LVS drops the dummies, which are shorted, from both sides and does not count them. The netlister still writes one line for each of them, and `tests/cells.rs` holds their count to the drawn units.

For a cap array `piploom report` prints C1 and C2 in pF as the floating value between P and N. The values come from the area capacitance CMIMA of 1.5 fF/um2 and the perimeter capacitance CMIMP of 40 aF/um in "SG13G2 Open Source Process Specification", section 2.12. The kit's `cap_cmim` model carries the same values. Plate and wiring parasitics are left to signoff's extraction.

`tests/cap_sim.rs` checks these against a second simulation. It runs ngspice on the netlisted cell with the kit's models at the typical corner, drives P and N with +0.5 V and -0.5 V at 1 MHz, and holds each reported value within 5 % of the measured one. It writes the comparison to `target/tmp/cap_sim_agree/comparison.md`, and it fails when ngspice, `PDK_ROOT` or the models are missing.

## Inductor models

The square spiral on TopMetal2 is modelled in `src/inductor/`. The Greenhouse sum over every pair of parallel segments is the reference, and the Mohan, Jenei and Asgaran closed forms are compared with it. `make` runs the fifteen Table 1 geometries of "Comparison of Models for Integrated Inductors in CMOS Technology" through every model into `doc/inductor_study.md`, and writes one lumped subcircuit (Ls, Rs, Cox, Csi, Rsi) a geometry into `build/inductor/`. The corrections to the printed equations are in `doc/inductor_models.md` and the network in `doc/inductor_network.md`. A closed form that lands outside 15 % of the Greenhouse sum on geometries 1 to 6 and 8 to 11 is listed in `signoff/pending` as `study:inductor:MODEL:gNN`; none does now.
