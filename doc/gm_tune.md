# gm_tune

The tuning block of the filter ("piploom architecture", Tuning and trim). It holds the replica transconductor with its Ra strings, the target and drive mirrors, the error amplifier that sets VTUNE, a clamp that keeps VTUNE in its range, and the trim decoder. `cells/gm_tune.toml` is a block of signed-off leaves, written by `make views` as a netlist. It has no xschem schematic of its own, no benches or rows in signoff and no layout yet, and the transconductor's benches still close their loop with the ideal amplifier of `benches/ota/tuning.inc`. So `unbuilt:cell:gm_tune` stays in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| IBIAS | input | 10 uA reference current sunk by the block |
| VCM | input | common-mode reference, 0.65 V |
| TRIM0, TRIM1, TRIM2 | input | static trim code, CMOS levels |
| VTUNE | output | tail gate voltage of every transconductor |
| SEL0 to SEL7 | output | one-hot tap selects of every Rdeg |

## Tuning loop

| instances | cells | role |
|---|---|---|
| bias, bias_cascode | `tune_bias_n`, `tune_cascode_n` | IBIAS through a cascode onto the unit diode, so every NMOS mirror output sits at its diode's VDS |
| reference, reference_cascode, bias_p | `tune_bias_n`, `tune_cascode_n`, `tune_bias_p` | 10 uA into the PMOS diode of the sourcing mirrors |
| target_n, target_cascode, target_p | `tune_target_n`, `tune_sink_cascode`, `tune_target_p` | 2 IBIAS out of the replica's VOUTP and 2 IBIAS into its VOUTN, so the loop holds the output current difference at 4 IBIAS |
| drive_p, drive_n, drive_cascode | `tune_drive_p`, `tune_drive_n`, `tune_sink_cascode` | 2 IBIAS through each Ra string |
| string_high, string_low | `ota_rdeg` | two Ra strings joined at their A ends, the joint at VCM |
| sense_high0 to 7, sense_low0 to 7 | `tune_switch` | the selected tap of each string to the replica's inputs, gate SELk, no DC current |
| replica | `ota_fd` | its sense inputs tied to its own outputs |
| cm_copy, cm_diode, cm_source_p, cm_source_n | `ota_cross_tail`, `tune_cm_diode`, `tune_cm_source` | 0.85 of the replica's cross-tail current into each of its outputs |
| amp_pair, amp_tail_a, amp_tail_b, amp_degeneration | `tune_amp_pair`, `tune_amp_tail`, `tune_amp_degeneration` | degenerated input pair of the error amplifier, about 299 kohm between its sources |
| amp_load_a, amp_load_b, amp_mirror_a, amp_mirror_b, amp_diode, amp_sink | `tune_amp_p`, `tune_amp_n` | current-mirror output stage onto VTUNE |
| comp, null | `tune_comp`, `tune_null` | Miller capacitor of 2.25 pF from VTUNE through 21 kohm to the replica's VOUTN |
| clamp_copy, clamp_source, clamp_inverter_p, clamp_inverter_n, clamp_switch, clamp_sink | `ota_cross_tail`, `tune_clamp_source`, `tune_logic_p`, `tune_logic_n`, `tune_bias_n` | when a tail copy at VTUNE draws more than about 6 uA, 10 uA pulls VTUNE down |
| decode | `tune_decode` | the trim decoder below |

- The drive is 2 IBIAS through the two A to tap segments, 4 IBIAS Ra, as the plan asks. A third and fourth string in series would start from the far end of the string before them, not from its tap, and joining them at a tap would put DC current through a switch. With two strings G = (In_t + Ip_t) / ((In_d + Ip_d) Ra), so an error common to both mirror sides cancels.
- The sense switches are as wide as the Rdeg switches. The high string's tap sits at up to 0.75 V, where a 1 um switch reads 24 Mohm at ss_cold and VTUNE took 4 us to settle.
- Without cascodes the NMOS mirrors ran 10 to 12 % high from DIBL. With them the target lies within 0.7 % and the drive within 1 %.
- ota_fd's own output common mode sits 5 to 13 mV under VCM, because its load mirror does not carry the cross tail's current. The block feeds that current back into the replica's outputs so that the replica's common mode holds within 5 mV.
- The clamp sets the top of VTUNE by current, 0.363 to 0.476 V over the corners, under the 0.49 to 0.56 V where ota_fd's common mode collapses. No bottom clamp is needed, because from VTUNE = 0 the target mirrors split the replica's outputs in the direction that raises VTUNE.

### Loop by hand at tt

- The amplifier's transconductance is Gm = 2 / (Rdeg + 2 / gm) = 6.3 uS with Rdeg = 299 kohm and gm = 109 uS a side.
- The replica gives g2 = 110 uS, half the change of its output current difference with VTUNE.
- VTUNE carries about 4.4 pF, five ota_fd tails of 0.86 pF each, and the replica's output about 0.5 pF. Cc = 2.25 pF and Rz = 21.3 kohm.
- Cc reaches one output only, so the differential mode sees Cc / 2. The unity-gain frequency is 2 Gm / (2 pi Cc) = 0.89 MHz, the second pole lies at 4.9 MHz, and since 2 g2 Rz = 4.7 the zero sits in the left half plane at 4.2 MHz. The phase margin comes out near 88 degrees.

### Figures while designing

These figures come from ngspice runs of `build/spice/gm_tune.spice` made while designing, with decks that are not in the project. The project's own benches for them (`tune_startup`, `tune_settle`, `tune_loop`, `tune_g`) are not built yet, so signoff has run none of them. The loop was opened at VTUNE between the amplifier's output and the rest of the net, with four more ota_fd on VTUNE.

| corner | trim code | VTUNE (V) | phase margin (degrees) | unity gain (MHz) | settling to 1 mV (ns) | start-up, VDD first and IBIAS first (us) | G against 1 / Ra (%) | block supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.322 | 89.6 | 0.96 | 178 | 0.17, 0.26 | 5.94 | 160.7 |
| ss_hot | 6 | 0.382 | 81.7 | 0.59 | 131 | 0.16, 0.04 | 1.94 | 220.0 |
| ss_cold | 6 | 0.380 | 95.9 | 0.90 | 169 | 0.61, 0.35 | 7.95 | 151.6 |
| ff_cold | 1 | 0.291 | 95.1 | 1.32 | 116 | 0.13, 0.24 | 12.47 | 140.1 |
| ff_hot | 1 | 0.272 | 80.6 | 0.70 | 148 | 0.34, 0.00 | 3.62 | 190.5 |
| sf | 3 | 0.343 | 89.5 | 0.96 | 179 | 0.18, 0.27 | 5.86 | 161.3 |
| fs | 3 | 0.302 | 89.6 | 0.96 | 178 | 0.15, 0.25 | 6.04 | 159.9 |
| ss_cold_fast_rc | 1 | 0.372 | 92.2 | 1.31 | 154 | 0.66, 0.35 | 11.88 | 141.6 |
| ff_hot_slow_rc | 6 | 0.295 | 83.9 | 0.52 | 154 | 0.29, 0.02 | 2.26 | 218.0 |

- The loop meets its own budgets at every corner: phase margin of at least 60 degrees and settling within 1 us.
- G lies 1.9 to 12.5 % over 1 / Ra, past the 5 % row at six corners. The bench's ideal loop held the replica about 7 % under 4 IBIAS (36.9 uA at tt), and that shortfall hid the transconductor's compression at its 4 IBIAS Ra drive. With a loop that holds 4 IBIAS, the small-signal G stands above 1 / Ra, and the filter's transconductors draw about 18 % more current than the transconductor's notes show. The block with four more ota_fd drew 805 uA at ss_hot and 797 uA at ff_hot_slow_rc, over the plan's 700 uA and at the specification's 800 uA. A lower drive, a target under 4 IBIAS or a trim that measures fc itself are the ways out, and each is a change of the plan.
- The start-up targets were VTUNE inside the clamp's range, the replica's output current difference within 2 % of 4 IBIAS and its common mode within 5 mV of VCM. From zero supply the loop started at every corner in both orders, even with the clamp's pull-down taken out. It rests dead only when VTUNE stands over its range as IBIAS arrives. Held at VDD through 1 kohm until 100 ns after both supplies, it recovered at all nine corners with the clamp, and stayed dead without it at ss_hot, ss_cold, ff_hot, fs and ff_hot_slow_rc.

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
- The 21 leaves of the tuning loop pass drc, lvs, pex and lef in `signoff run`.
