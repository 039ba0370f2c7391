# Spirals for the RF group

Written by `make figures` (`benches/spiral_figures.sh` for each spiral, then `scripts/spiral_table.py` from `doc/spirals.in.md`). Do not edit by hand.

The RF group picks an inductor by L, by Q at its frequency and by self-resonance. This note gives those figures for every spiral cell, the spiral that `piploom spiral-search` finds for a target, and the kit's `inductor2` beside ours. The cells and their layout are described in `doc/kinds.md`, and the lumped network in `doc/inductor_network.md`.

## Figures

ngspice runs each spiral's lumped network as signoff takes it: `models/inductor2.spice` with the spiral's own extracted netlist from `piploom extracted`. The deck is `benches/spiral_ac.cir`, an `.ac` sweep of 200 points a decade from 100 MHz to 500 GHz with 1 A into LA. One port has LB and B on ground. The differential drive runs from LB into LA with B on ground.

- L is Im(Z) / 2 pi f and Q is Im(Z) / Re(Z).
- Rs grows with frequency, so each figure comes from a network whose Rs is taken at that figure's frequency. L at 100 MHz and the self-resonance use Rs at 1 GHz, where they hardly depend on it. Q at 2.4 GHz and 5.8 GHz use Rs at those frequencies.
- The peak of Q is found with Rs at 1 GHz, then run again with Rs at that peak's frequency. The table gives the second run.
- The self-resonance is where Q crosses zero. A negative Q in the table lies above it.

Each cell gives its one-port figure, then its differential one. The Greenhouse sum and the closed forms are `piploom report`'s.

| cell | n x w / s / dout (um) | L Greenhouse (nH) | Mohan Wheeler / Mohan sheet / Jenei / Asgaran (nH) | L at 100 MHz (nH) | peak Q at (GHz) | Q at 2.4 GHz | Q at 5.8 GHz | self-resonance (GHz) |
|---|---|---|---|---|---|---|---|---|
| `spiral_g01` | 3 x 15 / 3 / 145 | 0.935 | 0.998 / 0.996 / 0.884 / 0.936 | 0.935 / 0.935 | 19.68 / 25.02 at 22.78 / 33.71 | 7.58 / 7.64 | 13.03 / 13.44 | 62.90 / 88.95 |
| `spiral_g02` | 6 x 5 / 2 / 300 | 18.977 | 19.341 / 19.644 / 18.018 / 19.408 | 18.835 / 18.906 | 5.31 / 7.11 at 2.38 / 3.48 | 5.23 / 6.94 | 2.55 / 5.43 | 9.43 / 13.35 |
| `spiral_g03` | 3 x 5 / 5 / 100 | 0.942 | 1.036 / 1.024 / 0.919 / 1.016 | 0.942 / 0.942 | 10.83 / 13.46 at 35.30 / 51.04 | 3.10 / 3.11 | 5.57 / 5.63 | 76.08 / 107.60 |
| `spiral_g04` | 3 x 30 / 8 / 300 | 1.960 | 2.052 / 2.047 / 1.862 / 1.928 | 1.960 / 1.960 | 18.45 / 24.16 at 7.11 / 10.65 | 14.00 / 14.84 | 17.97 / 22.11 | 29.75 / 42.09 |
| `spiral_g05` | 2 x 5 / 5 / 160 | 1.288 | 1.328 / 1.396 / 1.279 / 1.399 | 1.286 / 1.287 | 8.93 / 11.18 at 23.31 / 34.10 | 3.27 / 3.28 | 5.73 / 5.87 | 52.17 / 73.79 |
| `spiral_g06` | 6 x 5 / 5 / 190 | 6.388 | 6.740 / 6.672 / 5.973 / 6.565 | 6.368 / 6.378 | 7.43 / 9.66 at 6.79 / 10.05 | 5.67 / 5.99 | 7.27 / 8.97 | 20.58 / 29.12 |
| `spiral_g07` | 13.5 x 5 / 5 / 300 | 29.241 | 29.361 / 29.902 / 23.934 / 27.892 | 28.819 / 29.030 | 4.50 / 6.07 at 1.78 / 2.64 | 4.09 / 6.04 | 1.15 / 3.48 | 7.52 / 10.66 |
| `spiral_g09` | 2 x 10 / 6 / 200 | 1.387 | 1.451 / 1.476 / 1.373 / 1.461 | 1.386 / 1.387 | 13.02 / 16.58 at 16.69 / 24.69 | 5.98 / 6.04 | 9.99 / 10.49 | 44.60 / 63.08 |
| `spiral_g10` | 2.5 x 10 / 3 / 200 | 2.086 | 2.123 / 2.140 / 1.953 / 2.147 | 2.085 / 2.086 | 12.36 / 15.89 at 12.37 / 18.30 | 6.76 / 6.90 | 10.73 / 11.66 | 35.92 / 50.81 |
| `spiral_g11` | 6 x 10 / 4 / 200 | 4.339 | 4.483 / 4.519 / 3.901 / 4.218 | 4.335 / 4.337 | 11.40 / 14.87 at 6.95 / 10.28 | 8.68 / 9.19 | 11.11 / 13.68 | 24.35 / 34.45 |
| `spiral_g12` | 2 x 10 / 5 / 800 | 9.945 | 8.373 / 10.309 / 9.880 / 10.235 | 9.903 / 9.924 | 4.90 / 6.57 at 2.07 / 3.07 | 4.70 / 6.52 | 1.75 / 4.43 | 8.21 / 11.66 |
| `spiral_g13` | 3 x 9 / 5 / 800 | 20.024 | 17.817 / 20.619 / 19.710 / 20.458 | 19.871 / 19.948 | 4.05 / 5.49 at 1.23 / 1.80 | 2.86 / 5.01 | -0.09 / 1.65 | 5.66 / 8.05 |
| `spiral_g14` | 3 x 20 / 5 / 800 | 15.849 | 15.288 / 16.203 / 15.505 / 15.955 | 15.828 / 15.838 | 6.40 / 8.67 at 1.03 / 1.52 | 4.05 / 7.33 | 0.37 / 2.58 | 6.33 / 8.99 |
| `spiral_g15` | 4 x 15 / 5 / 800 | 27.348 | 26.556 / 27.919 / 26.518 / 27.554 | 27.255 / 27.302 | 4.94 / 6.72 at 0.75 / 1.11 | 2.18 / 4.57 | -0.63 / 0.71 | 4.78 / 6.79 |
| `spiral_rf` | 4 x 18 / 2 / 199.975 | 2.000 | 2.080 / 2.091 / 1.842 / 1.933 | 1.999 / 2.000 | 17.53 / 22.73 at 10.17 / 15.22 | 10.98 / 11.33 | 16.24 / 18.35 | 36.11 / 51.07 |
| `spiral_tiled` | 2 x 10 / 5 / 410 | 4.080 | 3.842 / 4.269 / 4.047 / 4.230 | 4.074 / 4.077 | 8.21 / 10.75 at 5.46 / 8.07 | 6.97 / 7.56 | 7.80 / 10.41 | 18.05 / 25.54 |

Cox is 4.6 times Magic's capacitance on the drawn `spiral_g03` (`doc/kinds.md`, spiral), so these self-resonances are low and Q near them is low. Below a fifth of the self-resonance Cox moves Q by under 2 %.

## Checks of the figures

- `q_below_resonance_matches_2_pi_f_l_over_rs` in `tests/spiral_figures.rs` holds Q of `spiral_g03` at 2.4 GHz to 2 pi f Ls / Rs worked by hand, within 10 %.
- `resonance_matches_its_own_l_and_c` in the same file holds the one-port self-resonance of `spiral_g03` to 1 / (2 pi sqrt(Ls C)), C being Cox / 2 in series with Csi / 2, within 10 %.
- `tests/spiral_table_test.py` feeds the table script a missing, a garbled and a short figure file, a figure given twice and a NaN, each of which must fail.

## Spiral search

`piploom spiral-search L_NH FREQ_HZ MAX_DOUT_UM OUTPUT` searches w from 2 um (TM2.a) to 30 um (Slt.c) in steps of 0.5 um, s of 2, 2.5, 3, 4, 5, 6 and 8 um, and n from 1 to 20 in half turns. For each it takes the dout on the 5 nm grid, up to MAX_DOUT_UM, whose Greenhouse Ls is nearest the target. It keeps the spiral of highest Q at FREQ_HZ, from the lumped network with Rs at that frequency, whose Ls lies within 2 % of the target and whose one-port self-resonance is at least twice FREQ_HZ. It prints how many candidates it judged, and refuses a target it cannot meet with the nearest Ls it found.

`cells/spiral_rf.toml` is its answer for 2 nH at 2.4 GHz within 200 um, written by `piploom spiral-search 2 2.4e9 200 cells/spiral_rf.toml`. Its first line gives the run's figures.

`tests/spiral_search.rs` holds a target just inside the reach of a 60 um spiral and one just past it, which is refused with the nearest Ls, and two candidates of unequal Q in both orders.

## The kit's inductor2 as a peer

We draw the kit's own inductor, the `inductor2` PCell of the SG13_dev library, at three settings and put each through the read-back that judges our spirals. The peers show what the kit's d, s, w and nr_r mean as drawn, which marker layers the kit draws beside ours, and where our square spiral departs from the kit's cell.

`scripts/peer.py` runs inside KLayout with the kit on KLAYOUT_PATH.

```
KLAYOUT_HOME=build/peer/home KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
    klayout -zz -r scripts/peer.py -rd out=build/peer
```

For each peer it places the PCell in a top cell named after the file and writes `build/peer/PEER.gds` without the PCell's context, so that only shapes are read back. It then measures the GDS, writes our description of the peer to `build/peer/cells/PEER.toml` and runs `scripts/readback.py` on it with `$PYTHON_EXE`. The last line is `PEER: 3 peers, N read back, M not measured`. KLAYOUT_HOME keeps KLayout from making its folders in the home directory.

Every kit figure below comes from that command. The read-back of our `spiral_g03` comes from `$PYTHON_EXE scripts/readback.py --cells cells build/gds/spiral_g03.gds`, and our marker layers from `doc/kinds.md` (spiral).

### The three peers

All sizes are in um. The small peer asks for the kit's default d.

| peer | asked w, s, d, nr_r | drawn w, s, d, nr_r | TopMetal2 outer | IND | TopMetal2 pieces, TopMetal1 pieces, TopVia2 |
|---|---|---|---|---|---|
| `peer_small` | 5u, 3u, 15.48u, 1 | 5.000, none, 31.420, 1 | 41.420 | 101.440 | 1, 0, 0 |
| `peer_middle` | 5u, 3u, 100u, 3 | 5.000, 3.010, 100.000, 3 | 142.040 | 202.060 | 3, 4, 24 |
| `peer_large` | 5u, 3u, 300u, 3 | 5.000, 3.010, 300.000, 3 | 342.040 | 402.060 | 3, 4, 24 |

peer.py measures the drawn figures on one horizontal ray across the middle of the winding, where the octagon's vertical flats stand. The widths of its crossings give w, the middle gap gives d, the other gaps give s, and half the crossings give nr_r. The outer sizes are flat to flat.

### What the kit's parameters mean as drawn

The cell is an octagon, mirror-symmetric about x = 0, with both terminals at the bottom.

- **d** is the inner flat-to-flat size of the innermost turn. The middle and large peers draw exactly the d asked. A d below the PCell's minimum for its w, s and nr_r is raised without a message. The small peer asked for 15.48 um and got 31.420 um, while its TEXT label still reads "diameter=15.48".
- **w** is the width of the turns, 5.000 um on every flat. The leads and the TopMetal1 crossunders are w wide as well.
- **s** is the space between turns, but the PCell steps each turn out by 2(s + w + 0.01 um). The flats therefore stand s + 0.01 um apart, 3.010 um for s = 3u. The least TopMetal2 space anywhere is 2.995 um, at the crossovers, measured with the projection metrics of the kit's LVS deck.
- **nr_r** is the number of turns. Between two neighbouring turns one crossing runs on TopMetal2 and the other dips to TopMetal1 through TopVia2, so each turn is a TopMetal2 piece of its own. The three-turn peers have 3 TopMetal2 pieces, 4 TopMetal1 pieces (two crossunders and two leads) and 24 TopVia2 (six arrays of 2 by 2).

The outer turn measures d + 2 nr_r w + 2 (nr_r - 1)(s + 0.01 um) flat to flat. IND and every other marker is one octagon 30.01 um larger on every side. The winding's bottom flat stands 30 um above the bottom edge of IND at y = 0.

The terminals are these.

| port | side | one turn | more turns | label |
|---|---|---|---|---|
| LA | left | TopMetal2 lead, pin box on 134/2 | TopMetal1 lead from the innermost turn, pin box on 126/2 | "LA" on IND text 27/25 only |
| LB | right | as LA | as LA | "LB" on IND text 27/25 only |

Each pin box is w by 2 um, from y = -1 to 1 across the IND edge, and the same box is drawn on IND pin 27/2. In the three-turn peers LA stands at (-16.795, 0) on the TopMetal1 pin box (-19.295, -1; -14.295, 1). None of the peers carries a text on 134/2, 126/2, 134/25 or 126/25.

### Our description of a peer

The read-back judges a GDS against a spiral description. peer.py writes one for each peer with the kit's w and s as given to the PCell and n = nr_r. We take dout from the drawing, as the x extent of TopMetal2, which is the outer flat-to-flat size. d would not give it, since the PCell may raise d and adds 0.01 um a turn.

```toml
name = "peer_middle"
kind = "spiral"
s = 3.000
w = 5.000
dout = 142.040
n = 3
```

### Read-back of the peers

The read-back measures none of the three, while it passes our `spiral_g03` on every check.

| check | `peer_small` | `peer_middle` | `peer_large` |
|---|---|---|---|
| turns n | fail, 0.75 | fail, 2.25 | fail, 2.25 |
| width w | pass, 5.000 | fail, 5.000 to 7.081 | fail, 5.000 to 7.081 |
| spacing s | fail, no two neighbouring crossings | fail, 3.010 to 6.004 | fail, 3.010 to 6.004 |
| outer dout | pass, 41.420 | fail, 139.076 to 142.040 | fail, 339.076 to 342.040 |
| short TopMetal2 | pass | pass | pass |
| labels LA and LB | fail | fail | fail |
| path LA LB | fail, not traced | fail, not traced | fail, not traced |

The reasons are these.

- The read-back's up and down rays run along x = 0, the kit's axis of symmetry. Below the middle they pass through the gap where the leads reach the innermost turn, and at every crossover only the TopMetal2 half is counted. They meet fewer than n crossings each, so n comes out low.
- On those rays a 45 degree crossover is about w √2 wide, 7.081 um, and the gaps beside it reach 6.004 um.
- The outermost crossing on the down ray is a crossover, not the outer turn, so the height reads 139.076 um against a TopMetal2 extent of 142.040 um.
- The read-back looks for LA on the TopMetal2 pin layer 134/2 and LB on the TopMetal1 pin layer 126/2, where our spirals label them. The kit names its ports only on IND text 27/25, so no label is found and no path is traced.

We do not adapt the read-back to the octagon. Each peer is a `miss:` row in `signoff/pending` with what failed.

### Marker layers

| layer | GDS | kit `inductor2` | piploom `spiral` |
|---|---|---|---|
| IND | 27/0 | octagon, 30.01 um beyond the outer turn | square, 5 um beyond the turns |
| IND pin | 27/2 | w by 2 um on each lead, across the IND edge | w by 2 um on each lead, inside IND at its bottom edge |
| IND text | 27/25 | "LA" and "LB" on the pin boxes | "LA" and "LB" on the pin boxes |
| PWell block | 46/21 | the IND octagon | the IND square |
| NoRCX | 148/0 | the IND octagon (blockqrc, on by default) | the IND square |
| nofill on Activ, Metal1 to Metal5, TopMetal1, TopMetal2 | 1/23, 8/23, 10/23, 30/23, 50/23, 67/23, 126/23, 134/23 | the IND octagon | the IND square |
| GatPoly nofill | 5/23 | the IND octagon, one piece | tiles of at most 400 um a side, 0.5 um apart |
| TopMetal2 and TopMetal1 pin | 134/2, 126/2 | the pin boxes, without text | LA on 134/2 and LB on 126/2, on the leads 2 um beyond IND, with texts there and on 134/25 and 126/25 |
| TEXT | 63/0 | "inductor2" and a label with the requested w, s, d and nr_r | "inductor2" at the centre |
| substrate ring | Activ, pSD, Cont, Metal1 | none | ties B, 0.6 um clear of the markers and leads |

Both sides draw what the kit's LVS deck needs to extract an inductor. That is IND, an IND pin touching its edge on each lead, the LA and LB texts and the TEXT label "inductor2".

### Where ours differ, and why

- **Square, not octagon.** The RF group's Table 1 geometries and our inductance models (`doc/inductor_models.md`) are square spirals, so we draw the shape the figures are computed for.
- **One underpass, not crossovers.** Our spiral winds inwards from LA and brings its inner end out to LB on one TopMetal1 underpass, so its TopMetal2 is one piece. Rs of the lumped network counts the turns, that underpass and its one TopVia2 array (`doc/kinds.md`, spiral). The kit's winding is symmetric, with a crossover between each pair of turns and both leads reaching the innermost turn.
- **Leads.** Our leads run 2 um beyond IND and carry their port labels on the metal's own pin layer, where the read-back finds them. The kit's pin boxes straddle the IND edge and carry only IND texts.
- **The kit's LVS deck.** It counts TopMetal2 pieces for nr_r. The kit's three-turn peers have 3 pieces, so the deck reads their turns right. Every one of our spirals has 1 piece, so the deck reads nr_r = 1 and takes d from the core's outer size. Those spirals stay open in `signoff/pending`, and the read-back stands in for turns, width and spacing.
- **Keep-out.** The rules set no keep-out for IND. We size ours as 5 um (TM2.bR), the space a neighbour's wide TopMetal2 must keep outside IND, where the PCell leaves about 30 um.
- **GatPoly nofill.** The kit draws one octagon, 402.060 um across in the large peer. The deck's GFil.i flags a merged GatPoly nofill shape whose bounding box has a side over 400 um, so by that test the large peer fails it. We did not run DRC on the peers. We tile GatPoly nofill at 400 um for GFil.i.
- **Substrate.** Our cell ties B to a substrate ring, as every piploom cell ends on B. The kit draws no ring, and its LVS deck takes the substrate terminal from the well or PWell block under IND.

### Checks

`$PYTHON_EXE tests/peer_test.py` runs peer.py twice. With KLAYOUT_PATH on the empty folder `build/peer/nokit_path` it must exit non-zero with a last line naming that KLAYOUT_PATH, and print no traceback and write no GDS. With the kit it must exit 0, write the three GDS files, each with one top cell named as its file, and end on `PEER: 3 peers, N read back, M not measured` with one `miss:` row for each peer not measured. Its last line is `peer cases: PASS` or `peer cases: FAIL`.
