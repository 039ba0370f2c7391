# ota_fd sizing

The fully differential transconductor of the gm-C filter is an NMOS input pair with split sources, rppd degeneration Rdeg between the two tails, PMOS current-source loads and a common-mode sense pair that drives the load gates ("piploom architecture", Transconductor). This note gives its sizes as `src/sizing/` chooses them from measured device data, and the budgets of the plan at every corner.

## Device data

We sweep `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice with the kit's cornerMOSlv models at tt, ss and ff and at -40, 27 and 125 C, for L of 0.13, 0.25, 0.5, 1 and 2 um, VDS of 0.3 and 0.6 V and VGS from 0 to 1.2 V in 10 mV steps. The device is one finger 10 um wide. Each point gives gm/ID, ID/W, gm/gds and Cgg/W, Cgg with the overlap capacitances. `benches/gmid/run.sh` writes `tables/gmid_nmos.csv` and `tables/gmid_pmos.csv`, one ngspice run and folder for each device, corner and temperature.

A Monte Carlo run of the kit's mismatch models, 200 samples at tt and 27 C, gives the threshold and current-factor sigma of one device at four areas. `benches/mismatch/run.sh` writes `tables/mismatch.csv` with the Pelgrom coefficients fitted through the origin.

| device | A_VT (mV um) | A_beta (% um) |
|---|---|---|
| sg13_lv_nmos | 4.10 | 0.377 |
| sg13_lv_pmos | 2.11 | 0.632 |

`make tables` runs both. CI does not. `a_table_point_reruns_within_one_percent` in `tests/sizing.rs` reruns one point (NMOS, tt, 27 C, L 0.5 um, VDS 0.6 V, VGS 0.7 V) and holds ID/W, gm/ID and gm/gds to the table within 1 %.

## Sizing

The targets are G = 261 uS, a = G Rdeg / 2 = 0.5, IBIAS = 10 uA and VCM = 0.65 V. Rdeg is then 1 / G and each pair device needs gm = G / (1 - a). The trim keeps fc at 9.8 MHz, so at a corner whose capacitors are 10 % high G must be 10 % high too.

- The pair is tried at every length of the tables, in fingers of 10 um in fours, with at least 16 um2 of gate a side. At each corner the table gives the VGS where gm per width reaches the need, and so ID.
- Tails and loads are one length of 1 um at gm/ID = 10, sized for the largest pair current of any corner. The 1:4 target mirror's unit is sized for a ratio error of 3.7 % at 3 sigma.
- Supply counts five transconductors, each with two tails and its sense pair at IBIAS, and five IBIAS of reference and replica target branches.
- Noise is the pair's channel noise, Rdeg and the loads, input-referred over 1.11 fc, with a channel noise factor of 0.7. Offset takes the pair's threshold and current factor and the loads' threshold, and the output offset is sqrt(2) of one transconductor's. HD3 at 100 mV peak is the square-law estimate (v / vov)^2 / 32 / (1 + gm Rdeg / 2)^3 with vov = 2 / (gm / ID). G rout takes the pair's output resistance raised by its degeneration beside the load's.
- fc after trim takes the corner's rppd and cap_cmim factors, the trim code nearest 9.8 MHz at 27 C, and res_trim's drift of -1.7 % from 27 to 125 C, taken as straight down to -40 C. cap_cmim's drift is not in it.
- The sizing keeps the candidate with the fewest missed budgets over the corners, then the lowest worst supply.

`piploom size tables cells` printed the following and wrote `cells/ota_pair.toml`, `ota_rdeg.toml`, `ota_tail.toml`, `ota_load.toml` and `ota_cm_sense.toml`.

```
pair 120.00 um by 2.00 um a side, tails 6.79 um by 1.00 um, loads 28.84 um by 1.00 um, Rdeg 3831 ohm, mirror unit 7.63 um by 1.91 um
```

| budget | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|---|
| pair ID a side (uA) | 21.8 | 36.8 | 18.4 | 14.1 | 27.5 | 14.3 | 35.8 |
| pair gm/ID (1/V) | 24.0 | 15.6 | 31.4 | 33.4 | 17.1 | 32.9 | 16.0 |
| source over tail saturation (V) | 0.45 / 0.20 | 0.46 / 0.20 | 0.37 / 0.20 | 0.46 / 0.20 | 0.56 / 0.20 | 0.38 / 0.20 | 0.54 / 0.20 |
| supply (uA) | 318 | 468 | 284 | 241 | 375 | 243 | 458 |
| noise estimate (uVrms) | 63 | 79 | 52 | 53 | 79 | 53 | 79 |
| output offset sigma (mV) | 0.84 | 1.18 | 0.75 | 0.69 | 1.02 | 0.70 | 1.16 |
| HD3 estimate (dBc) | -45.0 | -53.7 | -41.7 (missed) | -38.0 (missed) | -49.6 | -38.2 (missed) | -53.3 |
| replica G error, 3 sigma (%) | 3.81 | 3.98 | 3.77 | 3.75 | 3.89 | 3.75 | 3.96 |
| G rout (dB) | 31.4 (missed) | 29.0 (missed) | 33.2 (missed) | 33.4 (missed) | 29.3 (missed) | 32.8 (missed) | 29.6 (missed) |
| fc after trim (MHz), code | 10.11, 4 | 9.65, 6 | 9.38, 6 | 9.56, 0 | 9.83, 0 | 9.56, 0 | 9.65, 6 |

The tables hold no sf and fs sweeps, so those corners are not computed.

## Missed budgets

- G rout is 29 to 33 dB against 40 dB at every corner. Simple PMOS loads at L = 1 um and a pair at L = 2 um do not reach it. Cascoded loads or longer loads are the next step, and the headroom table shows 0.17 to 0.36 V of room above the tail's saturation.
- HD3 misses -45 dBc at the cold corners, where the pair runs in weak inversion at a gm/ID above 30 and the square-law estimate is least certain.

Both are listed in `signoff/pending` as `miss:sizing_gain` and `miss:sizing_hd3`.

## Checks

- `the_sized_pair_matches_a_direct_operating_point` runs one 10 um finger of the sized pair at its tt VGS and holds ID and gm, scaled by the fingers, to the sizing within 3 %.
- `a_budget_just_past_reach_is_reported_unmet` sets the hot supply budget 0.1 % under the sizing's worst figure and sees it marked, and 0.1 % over and sees it met.
- `the_better_of_two_lengths_wins_in_either_order` compares a 0.13 um and a 2 um pair in both orders.
- `bad_tables_fail_with_a_message` feeds the reader a missing column, a garbled number, a NaN, a falling VGS, a short row and a missing file.
- The noise estimate has no ngspice `.noise` comparison yet.
