# Inductor lumped network

piploom writes each spiral's lumped network as an ngspice subcircuit. The network is that of "Comparison of Models for Integrated Inductors in CMOS Technology", section 1 and Fig. 1, without the turn to underpass capacitance Cs. The code is `src/inductor/lumped.rs`. It takes plain inputs, so the caller that holds the geometry passes them in.

## Network

The subcircuit is `.subckt NAME LA LB SUB`.

| element | from | to | value |
|---|---|---|---|
| `Ls` | LA | mid | `{mu0 * K}`, K = Ls / mu0 in metres |
| `Rs` | mid | LB | Rs |
| `Cox_LA` | LA | sub_la | Cox / 2 |
| `Csi_LA` | sub_la | SUB | Csi / 2 |
| `Rsi_LA` | sub_la | SUB | 2 Rsi |
| `Cox_LB` | LB | sub_lb | Cox / 2 |
| `Csi_LB` | sub_lb | SUB | Csi / 2 |
| `Rsi_LB` | sub_lb | SUB | 2 Rsi |

A `.param mu0 = 1.25663706212e-6` inside the subcircuit keeps mu0 visible in the netlist, so an Ls written without it stands out to a reader and to the read-back test.

| input of `Lumped::new` | unit |
|---|---|
| inductance | H |
| conductor length, summed over every segment | m |
| conductor width | m |
| outer dimension dout | m |
| frequency at which Rs is taken | Hz |

Each input must be a positive finite number. Anything else is refused with an error naming the input and its value.

## Elements

We take every number from "SG13G2 Open Source Process Specification" at its target value.

| quantity | value | section |
|---|---|---|
| TopMetal2 sheet resistance RSTM2 | 11 mohm/sq | 2.13 |
| TopMetal2 thickness TTM2 | 3.0 um | 2.16 |
| substrate resistivity RSBLK | 50 ohm cm | 2.13 |
| oxide permittivity | 3.9 eps0 | 4, A.x |
| STI, TILD0, TMET1 | 400, 640, 420 nm | 2.16 |
| TILD1 to TILD4 and TMET2 to TMET5 | 540 and 490 nm each | 2.16 |
| TILDTM1, TTM1, TILTM2 | 850, 2000, 2800 nm | 2.16 |

### Ls

Ls is an input. The caller passes the Greenhouse sum.

### Rs

Rs is the conductor's resistance with current crowded into one skin depth, as in Yue et al., which the reference paper cites as its reference [9].

- rho = RSTM2 x TTM2 = 3.3e-8 ohm m
- delta = sqrt(rho / (pi f mu0))
- Rs = rho l / (w delta (1 - exp(-t / delta)))

At low frequency delta (1 - exp(-t / delta)) tends to t, and Rs tends to RSTM2 l / w. We use the drawn width and leave out the TopMetal1 underpass and its vias.

### Cox

Cox is the TopMetal2 to substrate capacitance of the conductor, with an area term and an edge term.

- h, the height of the TopMetal2 bottom face over silicon, is the sum of STI, every isolator and every lower metal thickness, 11.23 um. The spiral keeps every lower metal out, so those levels are oxide.
- The area term is 3.9 eps0 / h = 3.075 aF/um2, times l w.
- The edge term is 3.9 eps0 x 1.40 (t / h)^0.222 = 36.06 aF/um, times the perimeter 2 (l + w).

The process specification lists capacitances to substrate only for Metal1 (section 2.17), so neither term is a listed number. We derive the area term from the layer stack. The edge term is half of the two-edge fringe term of Sakurai and Tamaru's formula for a single line over a plane ("Simple formulas for two- and three-dimensional capacitances", IEEE Transactions on Electron Devices, 1983), with t and h from the stack. Plan review R5 found that an area term alone holds about a fifth of Magic's capacitance at 5 um width, and the edge term is what closes that gap.

### Csi and Rsi

We model the substrate under the spiral as a block of the spiral's footprint, dout by dout, and dout deep. The field under a plate of side dout reaches about dout into a uniform bulk, and the process specification gives no substrate depth to use instead.

- Rsi = rho_sub dout / dout^2 = rho_sub / dout, with rho_sub = 0.50 ohm m
- Csi = 11.9 eps0 dout^2 / dout = 11.9 eps0 dout

The relative permittivity of silicon, 11.9, is not in the process specification, so we use the material constant. Rsi Csi = rho_sub 11.9 eps0 = 53 ps for every geometry, a corner at 3.0 GHz.

### Cs

We leave Cs out. The specification's TopMetal2 to TopMetal1 area capacitance (section 2.17, 13 aF/um2) would give it, but the underpass overlap belongs to the geometry. At geometry 3 it is about 1 fF against 79 fF of Cox.

## Figures at geometry 3

Geometry 3 of Table 1 (s 5 um, w 5 um, dout 100 um, 3 turns) has about 900 um of conductor.

| element | piploom | by hand |
|---|---|---|
| Rs at 10 MHz | 2.0845 ohm | 2.0843 ohm |
| Cox | 79.114 fF | 79.109 fF |
| Rsi | 5000 ohm | 5000 ohm |
| Csi | 10.537 fF | 10.537 fF |

The hand figures are written out in `tests/inductor_lumped.rs`.

We drew the same line, 900 um by 5 um of TopMetal2 with one port, as a GDS with KLayout in `build/` and ran `signoff extract` on it with a scratch configuration. Magic extracted 70.975 fF to substrate, which is its coefficients of 3.233 aF/um2 and 31.175 aF/um applied to the line. Our Cox of 79.11 fF is 11 % above Magic's, and our area term alone would be 19 % of it. Magic's extraction in that mode gives no resistance, so Rs is compared with the hand figure only.

## Read-back test

`tests/inductor_readback.rs` writes the subcircuit into the test's own folder under `target/`. It drives LA with 1 V ac, puts LB and SUB on ground and runs ngspice in batch with one thread and one .ac point at 10 MHz. It reads Im(Z)/w from the printed line and holds the written Ls to it within 2 %. A missing ngspice, a failed run, an `Error` line or an unparsed value fails the test.

The Ls comes from one line, `let inductance = ...` in `geometry_3()`. Until the Greenhouse sum lands, it holds 1.09 nH, the reference paper's Table 2 figure for geometry 3.

Cox and the substrate branches pull Im(Z)/w a little below Ls. The pull is mostly (Cox / 2) Rs^2 / Ls, and it grows with the conductor's length.

| case | Ls written | Im(Z)/w at 10 MHz | off by |
|---|---|---|---|
| geometry 3 | 1.09 nH | 1.0898 nH | -0.016 % |
| geometry 3 parasitics | 1.00 nH | 0.9998 nH | -0.017 % |
| geometry 2 parasitics (6240 um) | 20.0 nH | 19.943 nH | -0.285 % |

The test solves the same network by hand and holds ngspice to it within 0.01 %. It also holds the pull under 0.5 % across 1 to 20 nH, so a 2 % miss is the written Ls and not the parasitics.

## Fault ls_without_mu0

`tests/faults/ls_without_mu0.patch` drops `mu0 *` from the Ls line, so Ls is written about 8e5 times too large. Its command is `cargo test --release --test inductor_readback`, and the failing test prints "Ls read back by ngspice is not the Ls written". At geometry 3 ngspice then reads about 1.0 mH against the 1.09 nH written.

## Known weaknesses

- Yue's crowding formula reads 5 % above the sheet value at 10 MHz, where delta is 29 um against 3 um of metal. That is an artefact of current crowding towards one face, which a 3 um conductor does not show at that frequency.
- Cox counts both edges of every turn. Neighbouring turns screen part of the inner edges, so Cox is high for wound spirals. On the drawn `spiral_g03` Cox is 78.24 fF and Magic's extraction 16.85 fF, 4.64 times less (`lumped_cox_against_magic` in `tests/spiral.rs`). Against a straight line, where nothing screens the fringe, the two agree within 11 %.
- The substrate depth of dout is our assumption.
- Every value is at the target. Corners of RSTM2 (7.5 to 14.5 mohm/sq) and RSBLK (37.5 to 62.5 ohm cm) are not carried.
