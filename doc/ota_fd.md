# ota_fd

The fully differential transconductor of the gm-C filter ("piploom architecture", Transconductor). An NMOS input pair with split sources carries rppd degeneration Rdeg between its two tails. PMOS current sources load the outputs, and a common-mode loop of two sense pairs sets the load gates. A cross-coupled NMOS pair at the outputs cancels their conductance, and over-cancels it at -40 C and at 27 C, where the output conductance and the open-loop gain are negative. The tail gates take VTUNE from the tuning loop, and eight switches pick the Rdeg tap that the trim code selects. This note gives the sizes, the budgets of the plan at every corner from `src/sizing/`, the benches and their figures, and the attempts at the output conductance and HD3.

## Circuit

| device | cell | sizes | role |
|---|---|---|---|
| input pair | `ota_pair` | 12 fingers of 10 um by 2 um a side, common centroid, split sources | VINP, VINN to VOUTN, VOUTP |
| Rdeg | `ota_rdeg` | 67 rppd units of 3 um by 0.555 um, taps T0 to T7 from 0.80 to 1.25 of nominal | from the source SA to the selected tap |
| Rdeg switches | `ota_switch`, eight | 8 fingers of 4.72 um by 0.13 um | tap Tk to the source SB when SELk is high |
| tails | `ota_tail`, two | 2 fingers of 10 um by 2 um | SA and SB to VSS, gate VTUNE |
| loads | `ota_load`, two | 2 fingers of 10 um by 1 um, PMOS | VDD to VOUTP and VOUTN, gate CMFB |
| cross-coupled pair | `ota_cross` | 4 fingers of 1 um by 8 um a side, interdigitated, common source | drains at VOUTP and VOUTN, gates at the other output |
| cross tail | `ota_cross_tail` | 1 finger of 1.8 um by 2 um | the cross pair's source to VSS, gate VTUNE |
| sense pairs | `ota_cm_sense`, two | 4 fingers of 2 um by 1 um a side | SENSEP and SENSEN against VCM |
| sense tails | `ota_cm_tail`, two | 1 finger of 10 um by 2 um | one finger of a tail, gate VTUNE |
| sense diodes | `ota_cm_diode`, two | 1 finger of 10 um by 1 um, PMOS | CMX and CMFB, one finger of a load |

Each sense pair compares one output with VCM. The output sides of both pairs meet at the diode CMX, and the VCM sides at the diode CMFB, which the loads mirror at 2:1. A rise of the output common mode takes current from CMFB, the load gates rise and the loads give less current. A differential output moves both output sides in opposite directions and leaves CMFB alone. The cross-coupled pair gives each output a negative conductance of its own gm. Its tail shares VTUNE with the pair's tails, so its current follows the pair's over the corners and the trim, and the cancellation tracks the output conductance that grows with the pair's current. The pair's sizes come from a bench sweep (Output conductance and HD3 below). Each sense tail is one finger of a tail at the same gate voltage, so the sense current follows the pair current over VTUNE and the corners, and the 2:1 mirror asks no common-mode error to balance the loads against the tails.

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

We sweep `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice with the kit's cornerMOSlv models at tt, ss, ff, sf and fs and at -40, 27 and 125 C, for L of 0.13, 0.25, 0.5, 1 and 2 um, VDS of 0.1, 0.15, 0.2, 0.3 and 0.6 V, VSB of 0, 0.2, 0.4 and 0.6 V and VGS from 0 to 1.2 V. VGS steps by 10 mV at VSB = 0 and by 20 mV elsewhere, which keeps each table near 6.7 MB. The device is one finger 10 um wide. Each point gives gm/ID, ID/W, gm/gds, gmb/gm and Cgg/W, Cgg with the overlap capacitances. The pair sits with its source 0.3 to 0.45 V above the body and its drain as far above its source as its gate, so gmb and gds are read where they are. `benches/gmid/run.sh` writes `tables/gmid_nmos.csv` and `tables/gmid_pmos.csv`, one ngspice run and folder for each device, corner and temperature. A rerun of `benches/gmid/run.sh` rewrites both tables byte for byte, and the rows at VSB = 0, VDS 0.3 and 0.6 V are those of the earlier tables.

A Monte Carlo run of the kit's mismatch models, 200 samples at tt and 27 C, gives the threshold and current-factor sigma of one device at four areas. `benches/mismatch/run.sh` writes `tables/mismatch.csv` with the Pelgrom coefficients fitted through the origin.

| device | A_VT (mV um) | A_beta (% um) |
|---|---|---|
| sg13_lv_nmos | 4.10 | 0.377 |
| sg13_lv_pmos | 2.11 | 0.632 |

`make tables` runs both. CI does not. `a_table_point_reruns_within_one_percent` in `tests/sizing.rs` reruns points at VSB of 0, 0.4 and 0.6 V and holds ID/W, gm/ID, gm/gds and gmb/gm to the table within 1 %.

The kit's model gives a narrow finger less current per width than a 10 um one. At VGS 0.353 V and L 1 um a 3.4 um finger carries 26 % less per um and a 5 um finger 18 % less. So every device that the tables size is drawn in fingers of 10 um. Only the switches, whose width sets a resistance with margin, are not.

## Sizing

The targets are G = 261 uS, a = G Rdeg / 2 = 0.5, IBIAS = 10 uA and VCM = 0.65 V. The trim keeps fc at 9.8 MHz, so each corner asks G = 1 / Ra at the code the trim picks there.

- With the body at VSS and the drain held at VCM, G = gm / (1 + (gm + gmb + gds) Rdeg / 2). The pair's VDS equals its VGS and its VSB is VCM less its VGS, so the sizing iterates VGS and reads gm, gmb and gds at both from the tables. With e = (gmb + gds) / gm the pair needs gm = G / (1 - (1 + e) a), and (1 + e) a is held at or below 0.7 at every corner.
- The trim's code at a corner comes from the drawn rppd unit of Rdeg and Ra, whose heads hold their value over the res corners. The unit reads 66.45, 71.24 and 76.03 ohm at bcs, typ and wcs in ngspice, so it moves 6.7 %, not the sheet's 10 %. The trim then picks code 1 at the bcs corners and code 6 at the wcs corners, as the benches do.
- Tails and loads are two fingers of 10 um, one of them the width of a sense tail or diode. Their length is the one whose gm/ID comes nearest 10 at the largest pair current.
- The switches hold their channel resistance to 2 % of Rdeg. The 1:4 target mirror's unit is sized for 3.7 % at 3 sigma.
- Supply counts five transconductors, each with two tails, two sense tails and the cross tail, and five IBIAS of reference and replica target branches.
- Offset counts the pair's threshold and current factor, the loads, the cross pair and the tails. A tail's current difference reaches the input through (1 + e) Rdeg / 2. At tt the parts are 0.375 mV for the pair, 0.733 mV for the loads, 0.713 mV for the tails and 0.066 mV for the cross pair, and without the tails the estimate would be 31 % low.
- The replica's G error takes its input offset over the 4 IBIAS Ra drive at the trim's code, and again at code 7 at ss_hot and ff_hot_slow_rc, where the drive is least.
- A = G rout takes the pair's output resistance raised by its degeneration beside the load's, and the cross pair's gds less its gm. The filter's H(0) = 1 / (1 + 2/A + 4/A^2), and A is budgeted at 31 dB at every corner.
- Noise, HD3 and fc after trim are worked as before: the white density of the pair, Rdeg, loads, tails and cross pair, the square-law HD3 (v / vov)^2 / 32 / (1 + x)^3, and the corner's RC with the drift of res_trim and cap_cmim.

### The drawn design

`the_drawn_design_s_budgets_print_at_every_corner` in `tests/sizing.rs` evaluates the drawn pair, tails and loads. Its last run printed this table.

| budget | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| G at the trim's code (uS) | 254.4 | 289.8 | 281.7 | 235.4 | 242.1 | 254.4 | 254.4 | 235.4 | 289.8 |
| pair ID a side (uA) | 25.7 | 46.6 | 21.9 | 17.1 | 36.0 | 25.8 | 25.5 | 17.4 | 45.5 |
| pair gm/ID (1/V) | 23.2 | 14.9 | 30.2 | 32.1 | 16.2 | 23.1 | 23.3 | 31.6 | 15.3 |
| e, (1 + e) a | 0.141, 0.571 | 0.160, 0.580 | 0.132, 0.566 | 0.128, 0.564 | 0.166, 0.583 | 0.142, 0.571 | 0.140, 0.570 | 0.132, 0.566 | 0.161, 0.581 |
| supply of the filter (uA) | 447 | 771 (missed) | 388 | 315 | 605 | 449 | 444 | 319 | 754 (missed) |
| output offset sigma (mV) | 1.54 | 1.57 | 1.49 | 1.55 | 1.64 | 1.55 | 1.54 | 1.54 | 1.59 |
| HD3 estimate (dBc) | -47.7 | -55.8 | -43.2 (missed) | -42.1 (missed) | -54.3 | -47.8 | -47.6 | -42.3 (missed) | -55.3 |
| replica drive (mV), G error at 3 sigma (%) | 157.3, 4.18 | 138.0, 4.36 | 142.0, 4.25 | 169.9, 4.11 | 165.2, 4.19 | 157.3, 4.18 | 157.3, 4.17 | 169.9, 4.10 | 138.0, 4.37 |
| A without the cross pair (dB) | 26.9 | 24.9 | 28.6 | 28.4 | 23.6 | 26.9 | 26.9 | 28.7 | 24.1 |
| A with it (dB) | negative | negative | negative | negative | 44.9 | negative | negative | negative | 48.3 |
| fc after trim (MHz), code | 9.54, 3 | 9.88, 6 | 9.61, 6 | 9.81, 1 | 10.09, 1 | 9.54, 3 | 9.54, 3 | 9.81, 1 | 9.88, 6 |

- (1 + e) a stays between 0.564 and 0.583, under the plan's 0.7.
- The estimate of A with the cross pair is not usable. The tables hold L up to 2 um, so the 8 um cross devices are read at 2 um with the same W/L, and the kit gives the real device 48 % more current at the same VGS. The 1.8 um tail finger carries 34 % less current per um than the tables' 10 um finger. A is G over a small difference of conductances, so these errors turn its sign. `ota_ac` measures the magnitude of A, 35.0 to 65.6 dB. This stays listed as `miss:sizing_gain`.
- The sizing left to choose by itself picks a pair of 80 um by 0.5 um and other switches, because it expects the drawn pair to draw 771 uA at ss_hot. The benches measure 622 uA there (below). The drawn design stays, and the difference is listed as `miss:sizing_choice`.

## Block and schematic

`cells/ota_fd.toml` is a block of the ten leaves: 22 instances and the nets that join them ("piploom kinds", block). `piploom netlist` writes it as a `.subckt` with one X line per instance. The block has no layout walk yet, so `make` writes no GDS or LEF for it, and signoff lists it as not laid out.

### Operating point

`the_block_at_its_sized_vtune_gives_g_and_holds_its_common_mode` in `tests/ota_fd.rs` runs ngspice `.op` of the block at tt with VTUNE at the value that the sizing gives the drawn devices and tap T3, once with the outputs free and once with them held at VCM. G is the change of the output current difference for a 10 mV differential step. Its last run printed these figures.

| figure | value | limit |
|---|---|---|
| G | 267.92 uS | 261 uS within 5 % |
| G by hand, gm / (1 + (1 + e) gm Rdeg / 2), gm 594.9 uS, e 0.141, Rdeg at T3 3717 ohm | 263.03 uS | the simulated G within 10 % |
| VOUTP, VOUTN | 0.6435 V, 0.6434 V | VCM within 10 mV |

The simulated G is 1.9 % over the hand figure. The outputs sit 6.5 mV under VCM, because the cross tail's current comes from the loads and the 2:1 mirror of the common-mode loop does not carry it.

### Schematic cross-check

`xschem/ota_fd.sch` is the transconductor drawn by hand with the kit's `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd` symbols. It is flat and holds every device of the leaf cells, dummies included. The Rdeg string is drawn as eight bus instances, one for each segment between taps, and each device's two dummies are one bus instance. `xschem/ota_fd.sym` is its symbol, with the ports in the order of the netlist.

`make compare` runs `scripts/compare.sh`. xschem writes the schematic's netlist in batch mode with the kit's xschemrc. netgen then compares it, flattened to devices, with `build/spice/ota_fd.spice` and the leaf netlists it calls. The setup is the kit's, with two changes. We compare ng of the MOS and b of rppd, which the kit drops. We also merge no devices, because a merged Rdeg string would hide one wrong unit under the 1 % tolerance of its sum.

| device | compared |
|---|---|
| sg13_lv_nmos, sg13_lv_pmos | w and l within 1 %, ng equal |
| rppd | w and l within 1 %, b equal |

The compare passes only when netgen reports that the circuits match uniquely with no property errors. Any other result fails, and so does a missing file, a netlist netgen cannot read, or xschem or netgen failing to run. netgen exits 0 on a mismatch, so the script reads its report. `make compare-test` plants changes in a copy of the schematic's netlist: a wrong W, ng, l or b, two drains swapped, a dummy removed and a cut file. It also runs with a missing file on each side. Each of these fails, and the unchanged copy passes. Swapping SENSEP and SENSEN gives the same circuit under other net names, so netgen rightly passes it and the swap case uses two switch drains instead.

On the committed schematic netgen reports "Circuits match uniquely" with 10 symmetries, the dummies that sit in parallel.

## Benches

Each bench is a plain ngspice deck in `benches/ota/`, run by signoff at every corner. While `ota_fd` has no layout, signoff runs it on the schematic with `--schematic` and the rows' items `ROW/schematic` judge it. `benches/ota/tuning.inc` stands in for the tuning loop as the plan draws it ("piploom architecture", Tuning and trim). IBIAS runs through four `ota_rdeg` strings and drives a replica `ota_fd` with the voltage from each string's A to the tap of the trim's code, and an ideal error amplifier sets VTUNE so that the replica's output current difference is 4 IBIAS. G is then 1 / Ra at the corner and code. The ideal amplifier and the tap selector are bench parts until the tuning block replaces them.

`benches/ota/trim.inc` applies the trim's rule. At 27 C it measures Ra at code 4 and one cap_cmim unit of `cap_c1c2`, computes fc of each code from the drawn tap ratios, and sets the code nearest 9.8 MHz on the SEL nets of every `ota_fd` and on the replica's taps with `alterparam` and a `reset`, which restores the corner's temperature. Every bench prints `trim_code`.

| bench | analysis | figures |
|---|---|---|
| `ota_ac` | `.op` twice for a 10 mV differential step with the outputs held at VCM, then `.ac` with the outputs held and with them free into 3 pF a side | `g_us`, `g_error_pct` against 1 / Ra, `vtune_v`, `vocm_mv`, `idd_ua` of one transconductor, `g_10mhz_ratio`, `g_phase_10mhz_deg`, `gain_db`, `rout_kohm` |
| `ota_hd3` | `.tran` of 100 mV peak differential at 1 MHz, once with the outputs held at VCM and once with each output driven 50 mV against its own input, `fourier` of both output current differences and `benches/ota/fourier.py` | `hd3_held_dbc`, `hd3_swing_dbc`, `hd3_dbc` the worse of the two, `least_vds_v` of the pair in the swinging form |
| `ota_noise` | `.noise` of the output current difference referred to the input, 1 kHz to 10 MHz | `vn_1mhz_nv`, `vn_uvrms` |
| `ota_cm` | `.ac` of the common-mode loop opened at the sense inputs, then `.tran` of a 1 uA, 50 ns pulse into each output with 3 pF a side, and `benches/ota/settle.py` | `cm_pm_deg`, `cm_ugf_mhz`, `cm_loop_db`, `cm_settle_ns` |
| `ota_offset` | `.op` twice at zero input and for a 10 mV step, with mismatch | `vos_mv`, input-referred |
| `biquad` | four `ota_fd` as the filter's biquad with ideal grounded capacitors of 6 pF and 3 pF a side, `.ac`, then `.tran` of 200 mVppd at 1 MHz and `fourier` | `gain_dc_db`, `f3db_mhz`, `hd3_dbc` |

- Into 3 pF alone the outputs would swing G v / (2 pi f C), 1.4 V peak a side at 1 MHz, past both rails. So `ota_hd3`, `ota_noise` and `ota_offset` hold the outputs at VCM and take the output current difference, as the integrating capacitors of the filter see it.
- In the filter G1 and G3 see their drains swing against their gates. The swinging form of `ota_hd3` drives VOUTN, the drain of the device whose gate is VINP, 50 mV peak against VINP, and VOUTP the other way.
- `ota_cm` opens the loop by feeding each sense input from its output through an ideal buffer and a series test source. The loop stays closed at DC, and the loop gain is minus the ratio of the output to the sense input.
- The settling time runs from the start of the pulse until the output common mode stays within 1 mV of its value at the end of the run. A record still outside the band in its last tenth fails.
- With the extracted Rdeg the benches ran for minutes, and at ss_cold_fast_rc the operating point hit a singular matrix at a head of the string. The string is sound. Magic gives each rppd body a node that carries only capacitance, and signoff ties each such node to ground with 1e15 ohm, below ngspice's default pivot threshold of 1e-13. `tuning.inc` sets `pivtol=1e-17` and no longer puts 1e12 ohm on every node. Against the earlier `rshunt`, the figures moved by less than 0.001 %, except offsets near zero, and `ota_ac` at ss_cold_fast_rc ran in 5.0 s where without either option it took 693 s.
- The offset bench runs at the trim's code too. Under mismatch the trim at tt picks code 4 where the run without mismatch picks 3, so each sample sits at its own code.
- `biquad` has no row. `make biquad` prints it at nine corners through `signoff sim`, and `make biquad-test` holds its DC gain at tt to 1 / (1 + 2/A + 4/A^2) with A from `ota_ac` at tt, within 0.1 dB. A is near 56 dB there, where 2/A and 1/A differ by hundredths of a dB, so the test also runs both benches on a copy without the cross-coupled pair, where A is near 27 dB and the two differ by 0.4 dB. Its last run gave -0.020 dB against -0.027 dB and -0.825 dB against -0.828 dB.
- `make ota-post-test` holds `fourier.py` to hand-written `fourier` tables in both forms, with the row just past -45 dBc in each form, the worse form and the least VDS taken in both orders, and to garbled, short, NaN and missing tables and VDS lines. `tests/ota_trim_test.py` runs the include with ideal strings and capacitor, puts fc 0.01 % either side of the boundaries between codes 0 and 1, 3 and 4, and 6 and 7 and past both ends, and checks the code, the SEL nets and the replica's Ra. A missing string, a negative Ra and a zero C each fail. `settle.py` keeps its cases.

## Rows at nine corners

`signoff run signoff/piploom.toml` on this commit's files gave the following on the schematic (`ROW/schematic`), at the code the trim picks at each corner. Each row's main item fails because `ota_fd` has no layout. The run took 3 min 34 s of wall time and 20 min of CPU on 8 cores.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|---|
| trim code | | 3 | 6 | 6 | 1 | 1 | 3 | 3 | 1 | 6 |
| `ota_g`, G against 1 / Ra, ideal loop (%) | -5 to 5 | -0.09 | -6.29 | 1.52 | 8.20 | -1.97 | -0.55 | 0.40 | 6.53 | -4.07 |
| `ota_hd3` (dBc) | at most -45 | -41.98 | -47.56 | -37.31 | -38.26 | -37.16 | -41.92 | -41.99 | -38.08 | -38.16 |
| `ota_noise`, 1 kHz to 10 MHz (uVrms) | at most 106 | 64.8 | 73.4 | 53.2 | 58.4 | 79.9 | 64.9 | 64.8 | 58.5 | 73.5 |
| `ota_cm_pm` (degrees) | at least 60 | 78.9 | 80.1 | 78.5 | 79.7 | 79.7 | 78.8 | 78.9 | 79.1 | 79.4 |
| `ota_cm_settle` (ns) | at most 1000 | 67.2 | 69.2 | 65.2 | 70.2 | 70.2 | 68.2 | 67.2 | 68.2 | 66.2 |
| `ota_offset`, sigma of 40 samples (mV) | at most 1.7 | 1.196 | 1.188 | 1.177 | 1.332 | 1.295 | 1.192 | 1.199 | 1.287 | 1.239 |

The same run's benches printed these figures beside the rows.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| VTUNE (V) | 0.308 | 0.350 | 0.368 | 0.284 | 0.252 | 0.328 | 0.289 | 0.363 | 0.272 |
| G (uS) | 255.0 | 271.8 | 286.6 | 254.4 | 238.8 | 253.8 | 256.2 | 250.4 | 278.3 |
| supply of one transconductor (uA) | 76.4 | 114.3 | 67.0 | 63.2 | 101.3 | 75.7 | 77.0 | 60.9 | 120.1 |
| open-loop gain A into 3 pF, magnitude (dB) | 56.1 | 37.7 | 57.4 | 37.2 | 35.0 | 52.1 | 65.6 | 46.5 | 35.3 |
| output resistance a side, magnitude (kohm) | 2494 | 283 | 2583 | 285 | 237 | 1592 | 7413 | 843 | 208 |
| phase of G at 10 MHz (degrees) | -2.60 | -3.16 | -1.98 | -2.31 | -3.78 | -2.54 | -2.65 | -2.09 | -3.44 |
| output common mode less VCM (mV) | -6.4 | -11.0 | -6.0 | -5.0 | -7.8 | -6.2 | -6.6 | -6.0 | -8.6 |
| HD3 held, swinging (dBc) | -42.59, -41.98 | -48.96, -47.56 | -37.92, -37.31 | -39.38, -38.26 | -47.82, -37.16 | -42.50, -41.92 | -42.64, -41.99 | -39.06, -38.08 | -48.35, -38.16 |
| pair's least VDS, swinging (V) | 0.180 | 0.177 | 0.247 | 0.176 | 0.105 | 0.197 | 0.164 | 0.244 | 0.114 |
| noise density at 1 MHz (nV/rtHz) | 20.6 | 23.4 | 16.9 | 18.6 | 25.4 | 20.6 | 20.6 | 18.6 | 23.4 |
| common-mode unity gain (MHz) | 10.42 | 10.18 | 11.49 | 9.66 | 9.68 | 10.36 | 10.50 | 10.36 | 10.85 |

Five transconductors and 50 uA of reference branches would draw 432 uA at tt, 622 uA at ss_hot, 556 uA at ff_hot and 650 uA at ff_hot_slow_rc, inside the plan's 450 and 700 uA. These are the ideal loop's figures. With the drawn tuning block the parts draw 805 uA at ss_hot ("gm_tune", Figures while designing).

- **G at the trim's code.** These are the figures of the ideal loop in `benches/ota/tuning.inc`, which held the replica about 7 % under 4 IBIAS. The drawn block's figures are in "gm_tune", Figures while designing. With the ideal loop the row misses at ss_hot (-6.29 %), ff_cold (8.20 %) and ss_cold_fast_rc (6.53 %). At the middle code it held within -4.96 to 4.76 %. The replica is driven with 4 IBIAS Ra, 170 mV at code 1 and the bcs corners, and its large-signal G stands off the small-signal G of the transconductors. The row is listed as `piploom:spec:ota_g/schematic`.
- **HD3.** The swinging form is worse at every corner, by 10 dB at the hot ff corners, where the pair's VDS falls to 0.105 V at the signal's peak. The held form misses at the cold corners, where the pair runs near weak inversion and the signal current of 13 uA a side is more than half its bias.

### Four transconductors

`make biquad` (`signoff sim signoff/piploom.toml biquad --schematic`) printed these figures on the same files.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | -0.020 | -0.218 | 0.019 | 0.135 | -0.296 | -0.036 | -0.002 | 0.049 | -0.289 |
| f3db (MHz) | 7.83 | 8.20 | 8.88 | 7.88 | 7.14 | 7.81 | 7.86 | 7.80 | 8.28 |
| HD3, 200 mVppd at 1 MHz (dBc) | -47.47 | -51.27 | -43.63 | -43.10 | -34.81 | -47.43 | -47.41 | -43.05 | -36.21 |

- The DC gain lies within 0.3 dB of 0 dB at every corner, inside the plan's 0.5 dB. Without the cross-coupled pair it was -0.67 to -1.17 dB.
- f3db sits under the trim's 9.57 to 9.94 MHz because the ideal capacitors leave out the transconductors' own input and output capacitance, about 0.6 pF and 0.4 pF a side each at tt. The filter's arrays will be sized net of it ("piploom architecture", Topology).
- HD3 misses -45 dBc at five corners and the specification's -40 dBc at ff_hot and ff_hot_slow_rc. It is listed as `miss:biquad_hd3`.

## Output conductance and HD3

We tried four changes on the schematic, each in a copy of the project or a bench of our own outside it. The transconductor's figures come from `ota_ac` and `ota_hd3` at the middle code with the ideal tuning loop, and the biquad's from `benches/ota/biquad.cir` at the trim's code. The filter's supply is five transconductors and 50 uA.

### Without the cross-coupled pair

The transconductor as it was before this change, the first line of each table below.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| A (dB) | 26.8 | 24.9 | 28.4 | 28.2 | 24.1 | 26.9 | 26.8 | 28.5 | 23.9 |
| HD3 held, swinging (dBc) | -42.5, -43.2 | -48.6, -47.8 | -38.6, -39.2 | -38.2, -38.8 | -48.4, -38.3 | -42.4, -43.1 | -42.6, -43.2 | -37.9, -38.4 | -47.9, -37.4 |
| supply of one (uA) | 78.4 | 98.7 | 61.7 | 68.7 | 119.5 | 77.7 | 78.9 | 66.4 | 104.0 |
| biquad DC gain (dB) | -0.82 | -1.02 | -0.67 | -0.70 | -1.17 | -0.82 | -0.83 | -0.68 | -1.14 |
| biquad HD3 (dBc) | -48.1 | -52.8 | -44.1 | -44.6 | -36.7 | -48.0 | -48.1 | -44.1 | -38.0 |

### Attempt 1: folded cascode

The pair's drains go to folding nodes held by PMOS sources under the common-mode loop, and the outputs sit on PMOS and NMOS cascodes with NMOS sinks of 30 uA from IBIAS. The cascode gates were ideal sources of 0.45 and 0.7 V. The tails were four fingers, so that a sense tail of one finger carries a quarter of the pair's current.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|---|---|
| A (dB) | 45.4 | no lock | 45.3 | 47.4 | 43.5 | 46.2 | 44.0 | 45.8 | 43.1 |
| HD3 held, swinging (dBc) | -44.6, -44.4 | no lock | -40.2, -40.0 | -39.3, -39.3 | -51.3, -50.7 | | | -39.7, -39.6 | -51.2, -50.6 |
| pair's least VDS (V) | 0.513 | | 0.626 | 0.492 | 0.370 | | | 0.624 | 0.367 |
| supply of one (uA) | 148.2 | no lock | 123.5 | 133.9 | 205.0 | 143.5 | 155.0 | 129.7 | 182.0 |
| biquad DC gain (dB) | -0.09 | -1.88 | -0.07 | -0.08 | -0.12 | -0.08 | -0.10 | -0.08 | -0.12 |
| biquad HD3 (dBc) | -49.2 | | -45.0 | -44.8 | -54.6 | -48.9 | -49.7 | -44.4 | -56.2 |

The drains held still put the pair's VDS at 0.37 V or more, and the swinging form equals the held one. The biquad meets -40 dBc at every corner that locked and -45 dBc at all but the cold fast ones. But the output branch must carry the replica's 20 uA a side at 4 IBIAS, and with 20 uA sinks the replica could not reach its target at ss_hot. With 30 uA the filter would draw 791 uA at tt and 1075 uA at ff_hot, over the specification's 800 uA. At ss_hot the tuning loop did not lock with the fixed cascode gates. We dropped it.

### Attempt 2: cross-coupled pair, kept

An NMOS pair with crossed gates at the outputs and a tail at VTUNE. We swept its size at nine corners, the first line at six.

| cross pair, tail | least A over nine corners (dB) | note |
|---|---|---|
| 10 um by 8 um, 10 um by 20 um | 27.8 | the long tail does not follow VTUNE at the cold corners |
| 3 um by 2 um, 1.3 um by 2 um | 38.5 | swinging HD3 1 to 2 dB worse, from the cross pair's own curve |
| 1 um by 2 um, 1.8 um by 2 um | 34.5 | |
| 1 um by 4 um, 2.4 um by 2 um | 32.6 | |
| 4 fingers of 1 um by 8 um, 1.8 um by 2 um | 35.1 | kept, its held and swinging HD3 within 1 dB of the part without it |

The kept pair's A at the trim's code is in Rows at nine corners. With VTUNE from gm_tune the output conductance is negative at -40 C and at 27 C, so an ota_fd loaded only by capacitors latches. In the filter the damping transconductors hold it, and in gm_tune the tuning loop does. By its gate area of 32 um2 a side the cross pair adds roughly 0.3 pF to each output. Smaller devices of 4 fingers of 0.5 um by 4 um or of 0.25 um by 2 um gave the biquad the same DC gain within 0.04 dB, HD3 within 1 dB and f3db 5 to 9 % higher. The biquad's HD3 is 0.5 to 1.9 dB worse than without the cross pair at every corner.

### Attempt 3: a smaller pair with the cross-coupled pair

A smaller pair raises its VGS, and with it the VDS that the swinging drain leaves. We ran 80 um and 60 um by 2 um a side with the kept cross pair.

| pair a side | HD3 swinging at tt, ff_cold, ff_hot, ff_hot_slow_rc (dBc) | supply of one at ff_hot (uA) | G row |
|---|---|---|---|
| 120 um by 2 um, drawn | -42.0, -37.5, -38.3, -37.4 | 122.2 | met at the middle code |
| 80 um by 2 um | -43.8, -39.1, -41.8, -40.7 | 137.1 | -6.24 % at ss_hot |
| 60 um by 2 um | -45.2, -40.4, -44.8, -43.4 | 151.8 | -7.11 % at ss_hot |

The 60 um pair comes within 0.2 dB of -45 dBc at ff_hot but draws 809 uA in the filter there, and misses the G row. We kept the 120 um pair.

### Attempt 4: a fixed G1 to G2 ratio

The plan's review ran G1 one tap lower than the other three on the same stand-in ("piploom plan review", Third round). It raised the DC gain by only 0.26 dB and left the spread of A over the corners in place, and it does nothing for HD3. The cross-coupled pair removes the spread instead, so we did not build the ratio.

### Where this leaves HD3

Holding the pair's drains still is what meets the hot corners, and the folded cascode does it only with an output branch that carries the replica's current. The cold corners are set by the pair's bias against its signal current, which costs current at the hot corners to raise. Neither fits the 800 uA of the specification with this replica drive, so the rows stay listed with their figures.

## Sizing against simulation

| figure | corner | sizing | simulated | difference |
|---|---|---|---|---|
| pair current a side at G = 1 / Ra of code 7, 310.0 uS (uA) | ff_hot_slow_rc | 49.75 | 49.39, drawn pair with Rdeg at T0 and ideal tails | +0.7 % |
| output offset sigma (mV) | tt | 1.091 | 1.195, 40 samples of `ota_offset` | -8.7 % |
| noise of one transconductor (uVrms) | tt | 61.2 | 62.6, `.noise` of the drawn pair, Rdeg, tails and loads | -2.2 % |
| G from 10 mV (uS) | tt | 263.0 | 267.9, `.op` of the block | -1.9 % |
| supply of one transconductor (uA) | ss_hot | 144.2 | 114.3, `ota_ac` | +26 % |
| supply of one transconductor (uA) | tt | 79.4 | 76.4, `ota_ac` | +4 % |
| A (dB) | ff_hot_slow_rc | 48.3 | 35.3, `ota_ac` | the sign is right at two corners only |

The first three come from `the_pair_current_at_code_seven_matches_a_direct_run`, `the_offset_estimate_matches_a_mismatch_run_within_thirty_percent` and `the_noise_estimate_matches_a_noise_run_within_twenty_percent` in `tests/sizing.rs`, which hold them within 10, 30 and 20 %. The sizing's supply is its filter figure less 50 uA, over five. At ss_hot it takes G at the corner's code as 289.8 uS, and the benches measure 271.8 uS there.

## Checks

- `make compare` and `make compare-test` hold the schematic to the block, `make ota-post-test` the bench scripts and the trim include, and `make biquad-test` the biquad's DC gain.
- `tests/sizing.rs` holds the tables' reader and interpolation, a rerun of table points, the pair's current and operating point, the noise and offset estimates against simulation, the budget checks just past and just inside (1 + e) a = 0.7 and A = 31 dB, the worst replica error at code 7 in either order, and `the_committed_leaf_cells_are_the_sizing_s`, which holds the committed leaves to `piploom size` or to the listed `miss:sizing_choice`.
- All ten leaves pass drc, lvs, pex and lef in `signoff run`.
