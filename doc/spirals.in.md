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

{table}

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
