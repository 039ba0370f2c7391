* One operating point of DEVICE at CORNER and TEMPERATURE C, L = LENGTH um, W = WIDTH um, ng = 1
.lib MODELS mos_CORNER
.temp TEMPERATURE

* As in sweep.cir, the sources hold |VGS|, |VDS| and |VSB|
Vgs gate_magnitude 0 GATE
Vds drain_magnitude 0 DRAIN
Vsb body_magnitude 0 BODY
Egate g 0 gate_magnitude 0 POLARITY
Edrain d 0 drain_magnitude 0 POLARITY
Ebody b 0 0 body_magnitude POLARITY
XM1 d g 0 b DEVICE w=WIDTHu l=LENGTHu ng=1

.control
set num_threads=1
op

* Magnitudes in A, S, S, S and F, Cgg with the overlaps as in sweep.cir
let id = abs(@n.xm1.nDEVICE[ids])
let gm = abs(@n.xm1.nDEVICE[gm])
let gds = abs(@n.xm1.nDEVICE[gds])
let gmb = abs(@n.xm1.nDEVICE[gmb])
let cgg = @n.xm1.nDEVICE[cgg] + @n.xm1.nDEVICE[cgsol] + @n.xm1.nDEVICE[cgdol]
echo "point id $&id"
echo "point gm $&gm"
echo "point gds $&gds"
echo "point gmb $&gmb"
echo "point cgg $&cgg"

quit
.endc
.end
