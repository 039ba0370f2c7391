# piploom

piploom compiles typed cell descriptions into layout, abstract and netlist views on IHP SG13G2 at 1.2 V. A description is a TOML file in `cells/`. The tiler writes GDS (gds21) and LEF (lef21), and the netlister writes the ngspice subcircuit that LVS holds the layout to. The two are separate walks of the same description.

## Set-up

```
make          # builds the crate, every view of every cell into build/ and doc/inductor_study.md
make rules    # the layout rule script on every GDS in build/gds
make figures  # ngspice figures of every spiral into doc/spirals.md
make compare  # the xschem schematics of ota_fd and tune_decode against piploom's netlists, by netgen
make biquad   # four ota_fd with ideal capacitors at nine corners, by signoff sim
make size     # the transconductor's sizing from tables/, into its leaf cells in cells/
make check    # cargo test, the rule, matching, table-cutting, compare and bench-script checks with their tests, then signoff run signoff/piploom.toml, then prints signoff/pending
```

`make check` is the project's test command, and `.ci/run` calls it after installing what it needs. The layout rule script and its tests are described in `doc/rules.md`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and LEF checks of every cell, the specification's rows and the planted faults |
| Rust and cargo | the crate |
| ngspice, Magic, netgen, KLayout | run by `signoff` |
| xschem and netgen | `make compare`, the schematics of `ota_fd` and `tune_decode` against piploom's netlists (`doc/ota_fd.md`, `doc/gm_tune.md`) |
| IHP SG13G2 under `$PDK_ROOT` | layers, rules and device models |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/piploom.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet. No release is cut while that list holds a row.

## Cells

| cell | kind | devices | size (um) |
|---|---|---|---|
| `nmos_unit` | `mos` | `sg13_lv_nmos`, 4 fingers of 2 um by 0.5 um, one dummy at each end, substrate ring | 7.44 by 6.97 |
| `pmos_unit` | `mos` | `sg13_lv_pmos`, 4 fingers of 2 um by 0.5 um, one dummy at each end, n-well ring | 8.46 by 7.39 |
| `nmos_min` | `mos` | `sg13_lv_nmos`, 2 fingers of 0.155 um by 0.13 um, the smallest size on an odd grid step, with contact pads | 5.72 by 5.20 |
| `pmos_min` | `mos` | `sg13_lv_pmos`, 3 fingers of 0.155 um by 0.13 um, two dummies at each end | 9.92 by 5.62 |
| `pair_interdigitated` | `diff_pair` | NMOS, ABBA units in one row, common source, 4 fingers of 2 um by 0.5 um a side | 10.96 by 8.17 |
| `pair_common_centroid` | `diff_pair` | NMOS, ABBA over BAAB, split sources, 8 fingers of 2 um by 1 um a side (the filter's input pair) | 20.88 by 16.28 |
| `mirror_nmos` | `cascode_mirror` | NMOS, 1:4, mirror fingers of 2 um by 2 um, cascode fingers of 2 um by 1 um, output units on both sides of the input (the filter's tail sources) | 32.67 by 14.48 |
| `mirror_pmos` | `cascode_mirror` | PMOS, 1:2, mirror fingers of 4 um by 2 um, cascode fingers of 4 um by 1 um (the filter's load sources) | 23.87 by 18.90 |
| `res_trim` | `res_array` | `rppd`, 67 units of 3 um by 0.555 um in series, 8 taps, one dummy at each end (the trimmed Ra and Rdeg) | 229.66 by 10.52 |
| `cap_c1c2` | `cap_array` | `cap_cmim`, 24 units of 11.13 um by 11.13 um in 6 columns and 4 rows, one ring of dummies, C1 = 3.00 pF and C2 = 1.50 pF floating (the filter's integrating capacitors) | 130.21 by 100.14 |
| `ota_pair` | `diff_pair` | NMOS, common centroid, split sources, the sized input pair of ota_fd, written by `piploom size tables cells` (`doc/ota_fd.md`) | 40.91 by 32.28 |
| `ota_rdeg` | `res_array` | Rdeg of ota_fd, tapped like res_trim, written by `piploom size tables cells` (`doc/ota_fd.md`) | 229.66 by 10.52 |
| `ota_tail` | `mos` | NMOS tail source of ota_fd, written by `piploom size tables cells` (`doc/ota_fd.md`) | 11.68 by 14.97 |
| `ota_load` | `mos` | PMOS load source of ota_fd, written by `piploom size tables cells` (`doc/ota_fd.md`) | 8.70 by 15.39 |
| `ota_cm_sense` | `diff_pair` | NMOS common-mode sense pair of ota_fd, written by `piploom size tables cells` (`doc/ota_fd.md`) | 15.96 by 8.17 |
| `ota_cm_tail` | `mos` | NMOS tail of a sense pair, one finger of `ota_tail`, written by `piploom size tables cells` (`doc/ota_fd.md`) | 9.81 by 14.97 |
| `ota_cm_diode` | `mos` | PMOS diode of the common-mode loop, one finger of `ota_load`, written by `piploom size tables cells` (`doc/ota_fd.md`) | 7.83 by 15.39 |
| `ota_switch` | `mos` | NMOS switch from an Rdeg tap to the source, written by `piploom size tables cells` (`doc/ota_fd.md`) | 7.26 by 9.69 |
| `ota_cross` | `diff_pair` | NMOS cross-coupled pair at the outputs of ota_fd, 4 fingers of 1 um by 8 um a side, written by `piploom size tables cells` (`doc/ota_fd.md`) | 85.96 by 7.17 |
| `ota_cross_tail` | `mos` | NMOS tail of the cross-coupled pair, gate VTUNE, written by `piploom size tables cells` (`doc/ota_fd.md`) | 9.81 by 6.77 |
| `ota_fd` | `block` | the fully differential transconductor, 22 instances of the ten `ota_` leaves, with its xschem schematic; no layout yet (`doc/ota_fd.md`) | |
| `dec_nmos` | `mos` | NMOS of the trim decoder, 2 fingers of 0.3 um by 0.13 um (`doc/gm_tune.md`) | 4.20 by 5.27 |
| `dec_pmos` | `mos` | PMOS of the trim decoder, 2 fingers of 0.6 um by 0.13 um (`doc/gm_tune.md`) | 5.22 by 5.99 |
| `tune_decode` | `block` | the 3-to-8 trim decoder, static CMOS of 76 `dec_` instances, with its xschem schematic; no layout yet (`doc/gm_tune.md`) | |
| `tune_bias_n` | `mos` | NMOS unit diode and mirror unit of IBIAS, 7.63 um by 1.91 um (`doc/gm_tune.md`) | 9.54 by 12.60 |
| `tune_bias_p` | `mos` | PMOS diode of the sourcing mirrors, 7.63 um by 1.91 um (`doc/gm_tune.md`) | 10.56 by 13.02 |
| `tune_cascode_n` | `mos` | NMOS cascode of the IBIAS diode and its reference branch, 10 um by 0.5 um (`doc/gm_tune.md`) | 5.31 by 14.97 |
| `tune_sink_cascode` | `mos` | NMOS cascode of the target and drive sinks, 2 fingers of 10 um by 0.5 um (`doc/gm_tune.md`) | 5.68 by 14.97 |
| `tune_target_n` | `mos` | NMOS target sink of 2 IBIAS at the replica's VOUTP, 2 mirror units (`doc/gm_tune.md`) | 11.32 by 12.60 |
| `tune_target_p` | `mos` | PMOS target source of 2 IBIAS into the replica's VOUTN, 2 mirror units (`doc/gm_tune.md`) | 12.34 by 13.02 |
| `tune_drive_n` | `mos` | NMOS drive sink of 2 IBIAS from the low Ra string, 2 mirror units (`doc/gm_tune.md`) | 11.32 by 12.60 |
| `tune_drive_p` | `mos` | PMOS drive source of 2 IBIAS into the high Ra string, 2 mirror units (`doc/gm_tune.md`) | 12.34 by 13.02 |
| `tune_switch` | `mos` | NMOS sense switch from an Ra tap to the replica's input, 8 fingers of 4.72 um by 0.13 um (`doc/gm_tune.md`) | 7.26 by 9.69 |
| `tune_cm_diode` | `mos` | PMOS diode of the replica's common-mode correction, 10 um by 2 um (`doc/gm_tune.md`) | 10.83 by 15.39 |
| `tune_cm_source` | `mos` | PMOS source of the common-mode correction into each replica output, 8.5 um by 2 um (`doc/gm_tune.md`) | 10.83 by 13.89 |
| `tune_amp_pair` | `diff_pair` | NMOS input pair of the error amplifier, 4 fingers of 10 um by 1 um a side, split sources (`doc/gm_tune.md`) | 14.85 by 32.28 |
| `tune_amp_tail` | `mos` | NMOS tail of the error amplifier, 7.63 um by 7.64 um (`doc/gm_tune.md`) | 26.73 by 12.60 |
| `tune_amp_degeneration` | `res_array` | rppd degeneration of the error amplifier, 29 units of 0.5 um by 20 um (`doc/gm_tune.md`) | 26.76 by 26.36 |
| `tune_amp_p` | `mos` | PMOS loads and mirrors of the error amplifier, 10 um by 2 um (`doc/gm_tune.md`) | 10.83 by 15.39 |
| `tune_amp_n` | `mos` | NMOS output mirror of the error amplifier, 4 um by 4 um (`doc/gm_tune.md`) | 15.81 by 8.97 |
| `tune_comp` | `cap_array` | Miller capacitor of the tuning loop, 12 cap_cmim units with C1 and C2 joined, 2.25 pF (`doc/gm_tune.md`) | 130.21 by 74.28 |
| `tune_null` | `res_array` | nulling resistor of the Miller capacitor, 3 rppd units of 0.5 um by 20 um (`doc/gm_tune.md`) | 5.96 by 26.36 |
| `tune_clamp_source` | `mos` | PMOS source of the VTUNE clamp's tail copy, 7.63 um by 3.2 um (`doc/gm_tune.md`) | 14.43 by 13.02 |
| `tune_logic_n` | `mos` | NMOS of the clamp's inverter and switch, 1 um by 0.13 um (`doc/gm_tune.md`) | 4.20 by 5.97 |
| `tune_logic_p` | `mos` | PMOS of the clamp's inverter, 2 um by 0.13 um (`doc/gm_tune.md`) | 5.22 by 7.39 |
| `gm_tune` | `block` | the tuning block: replica ota_fd, two Ra strings, target and drive mirrors, error amplifier, VTUNE clamp and tune_decode; no schematic, benches or layout yet (`doc/gm_tune.md`) | |
| `spiral_g01` | `spiral` | 3 turns, w 15 um, s 3 um, dout 145 um, Ls 0.9348 nH, Rs 1.4790 ohm at 1 GHz | 156.86 by 158.86 |
| `spiral_g02` | `spiral` | 6 turns, w 5 um, s 2 um, dout 300 um, Ls 18.9774 nH, Rs 23.0836 ohm at 1 GHz | 311.86 by 313.86 |
| `spiral_g03` | `spiral` | 3 turns, w 5 um, s 5 um, dout 100 um, Ls 0.9424 nH, Rs 3.7168 ohm at 1 GHz | 111.86 by 113.86 |
| `spiral_g04` | `spiral` | 3 turns, w 30 um, s 8 um, dout 300 um, Ls 1.9602 nH, Rs 1.5085 ohm at 1 GHz | 311.86 by 313.86 |
| `spiral_g05` | `spiral` | 2 turns, w 5 um, s 5 um, dout 160 um, Ls 1.2876 nH, Rs 4.7837 ohm at 1 GHz | 171.86 by 173.86 |
| `spiral_g06` | `spiral` | 6 turns, w 5 um, s 5 um, dout 190 um, Ls 6.3880 nH, Rs 12.2110 ohm at 1 GHz | 201.86 by 203.86 |
| `spiral_g07` | `spiral` | 13.5 turns, w 5 um, s 5 um, dout 300 um, Ls 29.2410 nH, Rs 33.6047 ohm at 1 GHz | 311.86 by 313.86 |
| `spiral_g09` | `spiral` | 2 turns, w 10 um, s 6 um, dout 200 um, Ls 1.3868 nH, Rs 2.7618 ohm at 1 GHz | 211.86 by 213.86 |
| `spiral_g10` | `spiral` | 2.5 turns, w 10 um, s 3 um, dout 200 um, Ls 2.0862 nH, Rs 3.6207 ohm at 1 GHz | 211.86 by 213.86 |
| `spiral_g11` | `spiral` | 6 turns, w 10 um, s 4 um, dout 200 um, Ls 4.3392 nH, Rs 5.3907 ohm at 1 GHz | 211.86 by 213.86 |
| `spiral_g12` | `spiral` | 2 turns, w 10 um, s 5 um, dout 800 um, Ls 9.9451 nH, Rs 11.9985 ohm at 1 GHz | 811.86 by 813.86 |
| `spiral_g13` | `spiral` | 3 turns, w 9 um, s 5 um, dout 800 um, Ls 20.0241 nH, Rs 19.1566 ohm at 1 GHz | 811.86 by 813.86 |
| `spiral_g14` | `spiral` | 3 turns, w 20 um, s 5 um, dout 800 um, Ls 15.8488 nH, Rs 8.2543 ohm at 1 GHz | 811.86 by 813.86 |
| `spiral_g15` | `spiral` | 4 turns, w 15 um, s 5 um, dout 800 um, Ls 27.3475 nH, Rs 14.3580 ohm at 1 GHz | 811.86 by 813.86 |
| `spiral_rf` | `spiral` | 4 turns, w 18 um, s 2 um, dout 199.975 um, Ls 2.0000 nH, Rs 2.0746 ohm at 1 GHz, the search's answer for 2 nH at 2.4 GHz within 200 um (`doc/spirals.md`) | 211.84 by 213.84 |
| `spiral_tiled` | `spiral` | 2 turns, w 10 um, s 5 um, dout 410 um, Ls 4.0795 nH, Rs 6.0034 ohm at 1 GHz | 421.86 by 423.86 |

Every cell sits in its guard ring, and every port is labelled on metal in the top cell. The size (width by height), Ls and Rs are what `piploom report` prints. The spirals `spiral_g01` to `spiral_g15` are the geometries of Table 1 of "Comparison of Models for Integrated Inductors in CMOS Technology" that the rules admit, all but geometry 8, and `spiral_tiled` is a 420 um marker whose GatPoly nofill is tiled. Their Ls is the Greenhouse sum.

## Descriptions

Each kind has its own keys. The common-centroid input pair is described as follows:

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

Every key is required except `kit`, which can only name `ihp-sg13g2`. The file is named after the cell, `cells/NAME.toml` for `name = "NAME"`. An unknown key, a missing key or a value that breaks a rule is refused with a message that names the key, the value and the rule, and nothing is written:

```
cells/pair_in.toml: finger_w = 0.145 is under Act.a (minimum 0.150 um)
```

`piploom layout`, `lef` and `netlist` take any number of descriptions and one output folder, and `make` writes each view of the whole library in one run. They read every description and make every view before they write one, and each file is written to a hidden file beside it and renamed into place, so a refused or killed run leaves no view changed or cut short. `piploom --help` lists the commands.

The keys, ports, layout and report figures of every kind are in `doc/kinds.md`.

## Code

A cell kind is one folder under `src/kinds/`. Its `mod.rs` holds the description type, the parsing and rule checks, the port list and the `Kind` trait's implementation, `layout.rs` the tiler's walk, `netlist.rs` the netlister's walk, and `report.rs` the figures of a kind that has figures of its own. The kind is registered by one line in `src/kinds/mod.rs`, the only place that lists the kinds. Rule checks and report figures that several kinds share are in `src/kinds/common.rs`, and `piploom::Error` is the one error type of the library. The layout walk and the netlist walk never import each other. Shared drawing (device rows, guard rings, vias, labels) lives in `src/tiler/`, shared netlist text in `src/netlist/`, and every layer, rule value and process figure in `src/tech.rs`.

## Inductor models

The square spiral on TopMetal2 is modelled in `src/inductor/`. The models and the corrections to their printed equations are described in `doc/inductor_models.md`, and the lumped network in `doc/inductor_network.md`. `make` writes the Table 1 study to `doc/inductor_study.md` and a lumped subcircuit for each geometry into `build/inductor/`. The drawn spirals are a cell kind of their own, described in `doc/kinds.md`. `make figures` runs each spiral's lumped network in ngspice and writes L, Q and self-resonance to `doc/spirals.md`, which also describes `piploom spiral-search` and the kit's `inductor2` beside ours.
