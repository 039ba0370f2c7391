# gm_tune

The tuning block of the filter ("piploom architecture", Tuning and trim). It will hold the replica transconductor with its Ra strings, the target mirrors, the error amplifier that sets VTUNE, its start-up path and the trim decoder. Of these, only the decoder is built. The tuning loop of the transconductor's benches is still the ideal one of `benches/ota/tuning.inc`, and `unbuilt:cell:gm_tune` stays in `signoff/pending`.

## Trim decoder

`tune_decode` turns the static code TRIM[2:0] into the one-hot tap selects SEL0 to SEL7 of Ra and of every Rdeg. Code c = 4 TRIM2 + 2 TRIM1 + TRIM0 raises SEL(7 - c), because code c selects tap T(7 - c) and SELk switches tap Tk. It is a block of static CMOS gates drawn from our own MOS leaves, as the plan asks in place of binary Ra segments ("piploom plan review", Third round, R19). No kit standard cell is placed or copied.

### Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| TRIM0, TRIM1, TRIM2 | input | static code, CMOS levels |
| SEL0 to SEL7 | output | one-hot tap selects, SELk high switches tap Tk |

### Circuit

| gate | count | devices of each | inputs |
|---|---|---|---|
| input inverter, complement | 3 | one `dec_nmos`, one `dec_pmos` | TRIMi, giving TRIMi_BAR |
| input inverter, true level | 3 | one `dec_nmos`, one `dec_pmos` | TRIMi_BAR, giving TRIMi_TRUE |
| three-input NAND | 8 | three `dec_nmos` in series, three `dec_pmos` in parallel | the true or complement level of each bit |
| output inverter | 8 | one `dec_nmos`, one `dec_pmos` | SELk_BAR, giving SELk |

| leaf | device | fingers | dummies | guard |
|---|---|---|---|---|
| `dec_nmos` | sg13_lv_nmos | 2 of 0.3 um by 0.13 um | one at each end | substrate |
| `dec_pmos` | sg13_lv_pmos | 2 of 0.6 um by 0.13 um | one at each end | n-well |

The block holds 76 instances. NMOS bodies are on VSS and PMOS bodies on VDD.

- Each SEL line drives the gates of the Rdeg switch of five transconductors and of two Ra sense switches. One `ota_switch` gate reads 43 fF in ngspice at tt, so we take 0.47 pF a line, which leaves 250 fF for the sense switches and the wiring. The code is static, and into that load each edge settles to 1 % of VDD in about 5 ns, so no output inverter is sized up.

### Checks

- `each_code_raises_one_select` in `tests/tune_decode.rs` runs an ngspice `.op` of the drawn decoder at tt, 27 C and 1.2 V for each of the eight codes. SEL(7 - c) must read above 0.9 VDD and the other seven under 0.1 VDD. In its last run the high line read 1.200 V and the others about 0.08 uV. The parser of the printed levels refuses a code of 8, x, -1, +3 or 3.0, a missing SEL or TRIM figure, a missing code, a cut, NaN or repeated figure and a SEL8 line, and the judge refuses no line high, two lines high and a level between the two bounds.
- `each_select_edge_settles_into_its_load` steps the code from 3 to 4 and back with 0.47 pF on each line and fails past 20 ns.
- `make compare` holds `xschem/tune_decode.sch` to the block, device by device, as it does `ota_fd` ("ota_fd", Schematic cross-check). netgen reports that the circuits match uniquely, with 18 symmetries. `make compare-test` plants a wrong W, two swapped drains, a missing device and a missing file on each side in copies of the decoder's netlists, and each fails.
- `dec_nmos` and `dec_pmos` pass drc, lvs, pex and lef in `signoff run`.
