# ota_fd

The fully differential transconductor of the gm-C filter ("piploom architecture", Transconductor). An NMOS input pair with split sources carries rppd degeneration Rdeg between its two tails. PMOS current sources load the outputs, and a common-mode loop of two sense pairs sets their gates. The tail gates take VTUNE from the tuning loop, and eight switches pick the Rdeg tap that the trim code selects. This note gives the sizes that `src/sizing/` chooses from measured device data and the budgets of the plan at every corner.

## Circuit

| device | cell | sizes | role |
|---|---|---|---|
| input pair | `ota_pair` | 12 fingers of 10 um by 2 um a side, common centroid, split sources | VINP, VINN to VOUTN, VOUTP |
| Rdeg | `ota_rdeg` | 67 rppd units of 3 um by 0.555 um, taps T0 to T7 from 0.80 to 1.25 of nominal | from the source SA to the selected tap |
| Rdeg switches | `ota_switch`, eight | 8 fingers of 4.72 um by 0.13 um | tap Tk to the source SB when SELk is high |
| tails | `ota_tail`, two | 2 fingers of 10 um by 2 um | SA and SB to VSS, gate VTUNE |
| loads | `ota_load`, two | 2 fingers of 10 um by 1 um, PMOS | VDD to VOUTP and VOUTN, gate CMFB |
| sense pairs | `ota_cm_sense`, two | 4 fingers of 2 um by 1 um a side | SENSEP and SENSEN against VCM |
| sense tails | `ota_cm_tail`, two | 1 finger of 10 um by 2 um | one finger of a tail, gate VTUNE |
| sense diodes | `ota_cm_diode`, two | 1 finger of 10 um by 1 um, PMOS | CMX and CMFB, one finger of a load |

Each sense pair compares one output with VCM. The output sides of both pairs meet at the diode CMX, and the VCM sides at the diode CMFB, which the loads mirror at 2:1. A rise of the output common mode takes current from CMFB, the load gates rise and the loads give less current. A differential output moves both output sides in opposite directions and leaves CMFB alone. Each sense tail is one finger of a tail at the same gate voltage, so the sense current follows the pair current over VTUNE and the corners, and the 2:1 mirror asks no common-mode error to balance the loads against the tails.

### Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| VINP, VINN | input | differential input, common mode at VCM |
| VOUTP, VOUTN | output | differential output current, common mode held at VCM |
| SENSEP, SENSEN | input | common-mode sense inputs, tied to VOUTP and VOUTN in use |
| VCM | input | common-mode reference, 0.65 V |
| VTUNE | input | tail gate voltage from the tuning loop |
| SEL0 to SEL7 | input | one-hot tap select of Rdeg, decoded from TRIM[2:0] in the tuning block |

The sense inputs are ports so that a bench can open the common-mode loop at a gate, where no DC current flows. Code k of the plan selects tap T(7 - k), and the middle code 4 selects T3, 0.969 of the nominal Rdeg.

## Device data

We sweep `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice with the kit's cornerMOSlv models at tt, ss, ff, sf and fs and at -40, 27 and 125 C, for L of 0.13, 0.25, 0.5, 1 and 2 um, VDS of 0.3 and 0.6 V and VGS from 0 to 1.2 V in 10 mV steps. The device is one finger 10 um wide. Each point gives gm/ID, ID/W, gm/gds and Cgg/W, Cgg with the overlap capacitances. `benches/gmid/run.sh` writes `tables/gmid_nmos.csv` and `tables/gmid_pmos.csv`, one ngspice run and folder for each device, corner and temperature. The sf and fs sweeps were added to the tables of the first run, and the rerun reproduced the tt, ss and ff rows byte for byte.

A Monte Carlo run of the kit's mismatch models, 200 samples at tt and 27 C, gives the threshold and current-factor sigma of one device at four areas. `benches/mismatch/run.sh` writes `tables/mismatch.csv` with the Pelgrom coefficients fitted through the origin.

| device | A_VT (mV um) | A_beta (% um) |
|---|---|---|
| sg13_lv_nmos | 4.10 | 0.377 |
| sg13_lv_pmos | 2.11 | 0.632 |

`make tables` runs both. CI does not. `a_table_point_reruns_within_one_percent` in `tests/sizing.rs` reruns one point (NMOS, tt, 27 C, L 0.5 um, VDS 0.6 V, VGS 0.7 V) and holds ID/W, gm/ID and gm/gds to the table within 1 %.

The kit's model gives a narrow finger less current per width than a 10 um one. At VGS 0.353 V and L 1 um a 3.4 um finger carries 26 % less per um and a 5 um finger 18 % less. So every device that the tables size is drawn in fingers of 10 um. Only the switches, whose width sets a resistance with margin, are not.

## Sizing

The targets are G = 261 uS, a = G Rdeg / 2 = 0.5, IBIAS = 10 uA and VCM = 0.65 V. Rdeg is then 1 / G and each pair device needs gm = G / (1 - a). The trim keeps fc at 9.8 MHz, so at a corner whose capacitors are 10 % high G must be 10 % high too.

- The pair is tried at every length of the tables, in fingers of 10 um in fours, with at least 16 um2 of gate a side. At each corner the table at VDS 0.3 V gives the VGS where gm per width reaches the need, and so ID. The pair's drain sits at VCM and its source 0.2 to 0.3 V below it.
- Tails and loads are two fingers of 10 um, one of them the width of a sense tail or diode. Their length is the one whose gm/ID comes nearest 10 at the largest pair current of any corner. VTUNE at tt is the tail's VGS for the pair current at tt.
- The switches are sized so that their channel resistance is at most 2 % of Rdeg at every corner. By the square law a channel's conductance near zero VDS is the saturation gm at the same VGS, so the table gives it at VGS = VDD less the source voltage. The body effect is left to the benches.
- The 1:4 target mirror's unit is sized for a ratio error of 3.7 % at 3 sigma.
- Supply counts five transconductors, each with two tails and two sense tails, and five IBIAS of reference and replica target branches.
- Noise is the input-referred white density of both pair channels, Rdeg, both loads and both tails, of which x / (1 + x) reaches the outputs through Rdeg (x = gm Rdeg / 2). The channel noise factors come from ngspice `.noise` of one device at 10 and 100 MHz at the tt operating points: 0.67 to 0.69 for the pair, 0.76 for the tail and 1.44 to 1.47 for the PMOS load. We take 0.7 for the NMOS and 1.45 for the PMOS. The band figure integrates the density over 1.11 fc and counts two transconductors' worth, as the plan's 16 kT/C2 does.
- Offset takes the pair's threshold and current factor and the loads' threshold, and the output offset is sqrt(2) of one transconductor's. HD3 at 100 mV peak is the square-law estimate (v / vov)^2 / 32 / (1 + x)^3 with vov = 2 / (gm / ID). G rout takes the pair's output resistance raised by its degeneration beside the load's.
- fc after trim takes the corner's rppd and cap_cmim factors, the trim code nearest 9.8 MHz at 27 C, res_trim's drift of -1.7 % from 27 to 125 C taken as straight down to -40 C, and cap_cmim's drift from the TC1 and TC2 of the kit's cmim model (+0.04 % at 125 C). The codes take the drawn taps of `ota_rdeg`, whose whole units step by 6.3 to 7.3 %, so the trim leaves at most 3.7 % at 27 C. The table gives the larger step beside each chosen code.
- The sizing keeps the candidate with the fewest missed budgets over the corners, then the lowest worst supply.

`piploom size tables cells` printed the following and wrote the eight leaf descriptions `cells/ota_pair.toml`, `ota_rdeg.toml`, `ota_switch.toml`, `ota_tail.toml`, `ota_load.toml`, `ota_cm_sense.toml`, `ota_cm_tail.toml` and `ota_cm_diode.toml`.

```
pair 120.00 um by 2.00 um a side, tails 20.00 um by 2.00 um, loads 20.00 um by 1.00 um, Rdeg 3831 ohm, switches 37.77 um by 0.13 um, mirror unit 7.63 um by 1.91 um, VTUNE at tt 0.302 V
```

| budget | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| pair ID a side (uA) | 22.1 | 36.9 | 18.8 | 14.4 | 27.7 | 22.2 | 22.0 | 14.6 | 36.1 |
| pair gm/ID (1/V) | 23.7 | 15.6 | 30.7 | 32.6 | 17.0 | 23.6 | 23.8 | 32.3 | 15.9 |
| source over tail saturation (V) | 0.45 / 0.14 | 0.45 / 0.23 | 0.37 / 0.11 | 0.45 / 0.10 | 0.55 / 0.20 | 0.43 / 0.14 | 0.46 / 0.14 | 0.37 / 0.10 | 0.53 / 0.22 |
| supply (uA) | 382 | 603 | 332 | 266 | 466 | 383 | 380 | 269 | 591 |
| noise estimate (uVrms) | 81 | 93 | 70 | 72 | 96 | 81 | 81 | 72 | 94 |
| output offset sigma (mV) | 1.01 | 1.06 | 1.01 | 0.98 | 1.04 | 1.02 | 1.01 | 0.98 | 1.08 |
| HD3 estimate (dBc) | -45.3 | -53.8 | -42.0 (missed) | -38.3 (missed) | -49.7 | -45.3 | -45.2 | -38.6 (missed) | -53.4 |
| replica G error, 3 sigma (%) | 3.88 | 3.91 | 3.88 | 3.87 | 3.90 | 3.89 | 3.88 | 3.87 | 3.92 |
| G rout (dB) | 28.5 (missed) | 27.1 (missed) | 29.8 (missed) | 29.8 (missed) | 27.0 (missed) | 28.4 (missed) | 28.7 (missed) | 29.3 (missed) | 27.6 (missed) |
| fc after trim (MHz), code, step (%) | 9.54, 3, 7.3 | 10.25, 7, 7.0 | 9.97, 7, 7.0 | 9.56, 0, 6.3 | 9.83, 0, 6.3 | 9.54, 3, 7.3 | 9.54, 3, 7.3 | 9.56, 0, 6.3 | 10.25, 7, 7.0 |

The supply row is one transconductor's share times five plus the reference branches, so the filter's whole budget of 450 uA at tt and 700 uA at the hot corners applies to it.

## Block and schematic

`cells/ota_fd.toml` is a block of the eight leaves: 20 instances and the nets that join them ("piploom kinds", block). `piploom netlist` writes it as a `.subckt` with one X line per instance. The block has no layout walk yet, so `make` writes no GDS or LEF for it, and signoff lists it as not laid out.

### Operating point

`the_block_at_its_sized_vtune_gives_g_and_holds_its_common_mode` in `tests/ota_fd.rs` runs ngspice `.op` of the block at tt with VTUNE at the sized 0.302 V and tap T3, once with the outputs free and once with them held at VCM. G is the change of the output current difference for a 10 mV differential step.

| figure | value | limit |
|---|---|---|
| G | 254.28 uS | 261 uS within 5 % |
| G by hand, gm / (1 + gm Rdeg / 2), gm 523.5 uS, Rdeg at T3 3717 ohm | 265.35 uS | the simulated G within 10 % |
| VOUTP, VOUTN | 0.6470 V, 0.6470 V | VCM within 10 mV |

The simulated G is 4.2 % under the hand figure. The switch is sized to add at most 2 % of Rdeg, and in an earlier run of the same circuit the pair ran at 23.2 uA rather than 22.1 uA because its tail sits at VDS 0.4 V, not the table's 0.3 V.

### Schematic cross-check

`xschem/ota_fd.sch` is the transconductor drawn by hand with the kit's `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd` symbols. It is flat and holds every device of the leaf cells, dummies included. The Rdeg string is drawn as eight bus instances, one for each segment between taps, and each device's two dummies are one bus instance. `xschem/ota_fd.sym` is its symbol, with the ports in the order of the netlist.

`make compare` runs `scripts/compare.sh`. xschem writes the schematic's netlist in batch mode with the kit's xschemrc. netgen then compares it, flattened to devices, with `build/spice/ota_fd.spice` and the leaf netlists it calls. The setup is the kit's, with two changes. We compare ng of the MOS and b of rppd, which the kit drops. We also merge no devices, because a merged Rdeg string would hide one wrong unit under the 1 % tolerance of its sum.

| device | compared |
|---|---|
| sg13_lv_nmos, sg13_lv_pmos | w and l within 1 %, ng equal |
| rppd | w and l within 1 %, b equal |

The compare passes only when netgen reports that the circuits match uniquely with no property errors. Any other result fails, and so does a missing file, a netlist netgen cannot read, or xschem or netgen failing to run. netgen exits 0 on a mismatch, so the script reads its report. `make compare-test` plants changes in a copy of the schematic's netlist: a wrong W, ng, l or b, two drains swapped, a dummy removed and a cut file. It also runs with a missing file on each side. Each of these fails, and the unchanged copy passes. Swapping SENSEP and SENSEN gives the same circuit under other net names, so netgen rightly passes it and the swap case uses two switch drains instead.

On the committed schematic netgen reports "Circuits match uniquely" with 8 symmetries, the dummies that sit in parallel.

## Benches

Each bench is a plain ngspice deck in `benches/ota/`, run by signoff at every corner. While `ota_fd` has no layout, signoff runs it on the schematic with `--schematic` and the rows' items `ROW/schematic` judge it. `benches/ota/tuning.inc`, included by every deck, stands in for the tuning loop as the plan draws it ("piploom architecture", Tuning and trim). IBIAS runs through four `ota_rdeg` strings at tap T3 and drives a replica `ota_fd` with their voltage, and an ideal error amplifier sets VTUNE so that the replica's output current difference is 4 IBIAS. G is then 1 / Ra at the corner. Every deck runs at the middle code 4, tap T3.

| bench | analysis | figures |
|---|---|---|
| `ota_ac` | `.op` twice for a 10 mV differential step with the outputs held at VCM, then `.ac` with the outputs held and with them free into 3 pF a side | `g_us`, `g_error_pct` against 1 / Ra, `vtune_v`, `vocm_mv`, `idd_ua` of one transconductor, `g_10mhz_ratio`, `g_phase_10mhz_deg`, `gain_db`, `rout_kohm` |
| `ota_hd3` | `.tran` of 100 mV peak differential at 1 MHz for two periods, `fourier` of the output current difference, and `benches/ota/fourier.py` | `hd3_dbc` |
| `ota_noise` | `.noise` of the output current difference referred to the input, 1 kHz to 10 MHz | `vn_1mhz_nv`, `vn_uvrms` |
| `ota_cm` | `.ac` of the common-mode loop opened at the sense inputs, then `.tran` of a 1 uA, 50 ns pulse into each output with 3 pF a side, and `benches/ota/settle.py` | `cm_pm_deg`, `cm_ugf_mhz`, `cm_loop_db`, `cm_settle_ns` |
| `ota_offset` | `.op` twice at zero input and for a 10 mV step, with mismatch | `vos_mv`, input-referred |

- Into 3 pF alone the outputs would swing G v / (2 pi f C), 1.4 V peak a side at 1 MHz, past both rails. So `ota_hd3`, `ota_noise` and `ota_offset` hold the outputs at VCM and take the output current difference, as the integrating capacitors of the filter see it.
- `ota_cm` opens the loop by feeding each sense input from its output through an ideal buffer and a series test source. The loop stays closed at DC, and the loop gain is minus the ratio of the output to the sense input. A first version opened it with 1 GH and 1 F, and its pulse run took minutes at the hot corners. Both gave a phase margin of 79.8055 degrees at ss_hot.
- The settling time runs from the start of the pulse until the output common mode stays within 1 mV of its value at the end of the run. A record still outside the band in its last tenth fails.
- `tests/ota_post_test.py` (`make ota-post-test`) holds `fourier.py` to hand-written `fourier` tables at -44.9 and -45.1 dBc, and a third ten times the fundamental, and `settle.py` to two first-order responses of 50 and 200 ns time constant within 1 %. A garbled, short or NaN `fourier` line, a missing table or harmonic, a drifting common mode, a garbled sample, too few samples and a missing file each fail.

## Rows at nine corners

`signoff run signoff/piploom.toml` on the files of commit 872583e gave the following on the schematic (`ROW/schematic`). Each row's main item fails because `ota_fd` has no layout. That run ended in FAIL because the rows were not yet in `signoff/pending`, where they are now listed by their exact names. It took 2 min 10 s of wall time and 13 min 40 s of CPU on 8 cores.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| `ota_g`, G against 1 / Ra (%) | -5 to 5 | -1.11 | -4.96 | 4.76 | 3.09 | -4.25 | -1.58 | -0.63 | 1.31 | -2.66 |
| `ota_hd3` (dBc) | at most -45 | -42.5 | -48.6 | -38.6 | -38.2 | -48.4 | -42.4 | -42.6 | -37.9 | -47.9 |
| `ota_noise`, 1 kHz to 10 MHz (uVrms) | at most 106 | 62.7 | 77.2 | 56.4 | 52.4 | 72.5 | 62.7 | 62.6 | 52.7 | 77.4 |
| `ota_cm_pm` (degrees) | at least 60 | 78.3 | 79.8 | 78.0 | 76.8 | 78.9 | 78.3 | 78.4 | 77.9 | 79.2 |
| `ota_cm_settle` (ns) | at most 1000 | 66.2 | 71.2 | 65.2 | 62.2 | 66.2 | 66.2 | 66.2 | 64.2 | 68.2 |
| `ota_offset`, sigma of 40 samples (mV) | at most 1.7 | 1.030 | 1.060 | 1.074 | 1.043 | 1.075 | 1.027 | 1.034 | 1.010 | 1.108 |

The same run's benches printed these figures beside the rows.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| VTUNE (V) | 0.312 | 0.335 | 0.364 | 0.290 | 0.274 | 0.332 | 0.292 | 0.369 | 0.258 |
| G (uS) | 266.9 | 243.9 | 261.6 | 293.6 | 282.6 | 265.7 | 268.2 | 288.5 | 249.8 |
| supply of one transconductor (uA) | 78.4 | 98.7 | 61.7 | 68.7 | 119.5 | 77.7 | 78.9 | 66.4 | 104.0 |
| open-loop gain into 3 pF (dB) | 26.8 | 24.9 | 28.4 | 28.2 | 24.1 | 26.9 | 26.8 | 28.5 | 23.9 |
| output resistance a side (kohm) | 81.9 | 72.4 | 101.0 | 87.6 | 56.7 | 82.9 | 81.2 | 92.2 | 62.7 |
| phase of G at 10 MHz (degrees) | -2.56 | -3.27 | -1.97 | -2.23 | -3.47 | -2.51 | -2.62 | -2.04 | -3.60 |
| output common mode less VCM (mV) | -3.2 | -5.0 | -3.7 | -1.9 | -2.8 | -3.2 | -3.3 | -3.8 | -2.4 |
| noise density at 1 MHz (nV/rtHz) | 20.0 | 24.6 | 18.0 | 16.7 | 23.1 | 20.0 | 19.9 | 16.8 | 24.7 |
| common-mode unity gain (MHz) | 10.90 | 9.51 | 11.32 | 12.59 | 11.16 | 10.83 | 10.99 | 11.89 | 10.17 |

Five transconductors and 50 uA of reference branches would draw 442 uA at tt and 648 uA at ff_hot, inside the plan's 450 and 700 uA. The excess phase of G at 10 MHz, 2 to 3.6 degrees, raises the filter's Q and is left to the filter's benches.

### Codes other than the middle one

The benches run at code 4. The trim picks code 0 at ff_cold and ss_cold_fast_rc (`fc after trim` above), where G and Rdeg are both 1.25 times lower and higher. We ran `ota_hd3` and `ota_ac` once with tap T7 in the transconductors and the replica strings, in a copy of the project at these corners and at tt. HD3 came out at -39.9 dBc at ff_cold, -39.6 dBc at ss_cold_fast_rc and -43.3 dBc at tt, up to 1.7 dB better than at code 4. G came out 10.1, 8.5 and 4.3 % above 1 / Ra. The replica is driven with 4 IBIAS Ra, 186 mV at T7, and its large-signal G stands further from the small-signal one. The trim takes out the part at 27 C, 4.3 %, but 5.8 % remains at ff_cold, past the row's 5 %. This is listed as `miss:ota_g_code0`.

## Sizing against simulation

| figure | corner | sizing | simulated | difference |
|---|---|---|---|---|
| VTUNE (V) | tt | 0.302 | 0.312 | +3 % |
| supply of one transconductor (uA) | tt | 66.4 | 78.4 | +18 % |
| supply of one transconductor (uA) | ss_hot | 110.6 | 98.7 | -11 % |
| supply of one transconductor (uA) | ff_hot | 83.2 | 119.5 | +44 % |
| supply of one transconductor (uA) | ff_cold | 43.2 | 68.7 | +59 % |
| supply of one transconductor (uA) | ss_cold_fast_rc | 43.8 | 66.4 | +52 % |
| noise of one transconductor, white, 1 kHz to 10 MHz (uVrms) | tt | 54.9 | 62.7 | +14 % |
| input offset sigma (mV) | tt | 0.71 | 1.03 | +45 % |
| HD3 (dBc) | tt | -45.3 | -42.5 | 2.8 dB, 38 % in amplitude |
| HD3 (dBc) | ff_cold | -38.3 | -38.2 | 0.1 dB |
| G rout against the open-loop gain (dB) | tt | 28.5 | 26.8 | -1.7 dB, 18 % |

The sizing's supply is (supply - 50 uA) / 5 from its table, and its noise is the table's figure over sqrt(2) and scaled from 1.11 fc to 10 MHz.

- **Supply at the fast-RC corners.** The sizing asks G to follow the capacitors, 235 uS at the bcs corners, as the trimmed filter does. The benches hold G to 1 / Ra at the middle code, 290 uS at the bcs corners, so the pair runs at about 1.25 times the gm and, near weak inversion, at about 1.5 times the current. At ff_hot the same holds with a pair in moderate inversion.
- **Supply at tt.** G at code 4 is 1 / (0.970 Ra), 3 % over nominal, and the tail sits at VDS 0.4 V against the table's 0.3 V.
- **Offset.** The sizing counts the pair and the loads. The sense pairs are 8 um by 1 um a side and unbalance the loads through the 2:1 mirror, and the replica's own offset moves VTUNE. Both are left out of the estimate, and the simulated sigma still holds 1.108 mV against the 1.7 mV budget.
- **HD3 at tt.** The square-law estimate takes vov = 2 / (gm / ID), which is optimistic in moderate inversion at gm/ID 24. Near weak inversion, at ff_cold, the estimate and the simulation agree within 0.1 dB.

## HD3

The row misses -45 dBc at six corners, worst -37.9 dBc at ss_cold_fast_rc. With a = 0.5 fixed, HD3 falls only with the pair's overdrive, which costs current at the hot corners. We ran three pair sizes on the schematic, each with the other leaves as sized, in copies of the project.

| pair a side | worst HD3 (dBc) | corners over -45 dBc | largest supply of one transconductor (uA) | filter at that corner (uA) | G row |
|---|---|---|---|---|---|
| 120 um by 2 um, the sizing's | -37.9 at ss_cold_fast_rc | 6 | 119.5 at ff_hot | 648 | met |
| 80 um by 2 um | -39.9 at ss_cold_fast_rc | 6 | 134.0 at ff_hot | 720 | missed, -6.2 % at ss_hot |
| 40 um by 2 um | -44.4 at ss_cold | 3 | 176.2 at ff_hot | 931 | missed, -8.3 % at ss_hot |

The 40 um pair comes within 0.6 dB of the row but draws 931 uA in the filter at ff_hot, over the specification's 800 uA. The row stays listed as `piploom:spec:ota_hd3/schematic` with -37.9 dBc. Meeting it at 700 uA needs a larger a, which the plan fixes at 0.5, or a linearised pair.

## Missed budgets

- **G rout** is 27 to 30 dB against 40 dB at every corner. With a = 0.5 the pair's degenerated output resistance is (1 + x) / gds and G is gm / (1 + x), so G rout can never exceed the pair's own gm/gds, even with ideal loads. The tables give the pair a gm/gds of 13 at L = 0.13 um to 33 at L = 2 um at VDS 0.3 V. The pair's drain sits only 0.2 to 0.25 V above its source, so no cascode fits between VCM at the input and VCM at the output. `no_pair_length_reaches_forty_db_of_g_rout` in `tests/sizing.rs` evaluates 16 pairs, four widths at each length, and the best is 28.7 dB at tt (160 um by 2 um), against 28.5 dB for the chosen pair. The row `miss:sizing_gain` stays. The filter's own DC gain row allows 1 dB, and an error of about 1 / (G rout), 3.8 %, is 0.3 dB.
- **HD3** misses -45 dBc at ss_cold, ff_cold and ss_cold_fast_rc, where the pair runs near weak inversion at a gm/ID above 30. The square-law estimate is least certain there, and the HD3 bench on the schematic decides. The row `miss:sizing_hd3` lists the figures.

## Checks

- `the_sized_pair_matches_a_direct_operating_point` runs one 10 um finger of the sized pair at its tt VGS and VDS 0.3 V and holds ID and gm, scaled by the fingers, to the sizing within 3 %. The last run gave ID 21.99 uA against 22.11 uA and gm 520.7 uS against 523.5 uS.
- `the_noise_estimate_matches_a_noise_run_within_twenty_percent` runs ngspice `.noise` of the drawn pair, Rdeg at tap T3 with its switch, both tails and both loads at tt, with the outputs held at VCM and their current difference read out. Integrated from 1 kHz to 1.11 fc it gave 62.3 uVrms against the sizing's 57.4 uVrms, 7.9 % under. The run holds the flicker noise that the estimate leaves out.
- `a_budget_just_past_reach_is_reported_unmet` sets the hot supply budget 0.1 % under the sizing's worst figure and sees it marked, and 0.1 % over and sees it met.
- `the_better_of_two_lengths_wins_in_either_order` compares a 0.13 um and a 2 um pair in both orders.
- `bad_tables_fail_with_a_message` feeds the reader a missing column, a garbled number, a NaN, a falling VGS, a short row and a missing file.
- `no_pair_length_reaches_forty_db_of_g_rout` holds G rout under the pair's gm/gds for each of the 16 pairs.
- `the_block_at_its_sized_vtune_gives_g_and_holds_its_common_mode` in `tests/ota_fd.rs` holds the block's G and output common modes (Operating point above).
- `make compare` and `make compare-test` hold the schematic to the block (Schematic cross-check above), and `make ota-post-test` the two bench scripts (Benches above).
- `the_committed_leaf_cells_are_the_sizing_s` runs `piploom size` on a copy of the tables and compares all eight descriptions with `cells/` byte for byte.

All eight leaves pass drc, lvs, pex and lef in `signoff run`.
