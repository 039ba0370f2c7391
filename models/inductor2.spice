* Square spiral on TopMetal2: the series branch of the lumped network in
* doc/inductor_network.md. piploom writes ls (Greenhouse) and rs (at 1 GHz,
* turns, underpass and TopVia2) on each instance; w, s, d and nr_r are the
* sizes that LVS compares. The oxide and substrate branches are in each
* spiral's extracted netlist.
.subckt inductor2 LA LB SUB w=2u s=2u d=10u nr_r=1 ls=1n rs=1
Ls LA mid {ls}
Rs mid LB {rs}
.ends inductor2
