* DEVICE W = WIDTH um, L = LENGTH um, mismatch only, SAMPLES samples from seed SEED
.lib MODELS mos_tt_mismatch
.temp 27

XM1 d g s s DEVICE w=WIDTHu l=LENGTHu ng=1
Vs s 0 SOURCE
Vd d 0 0.6
Vgs g s 0

.control
set num_threads=1

* The rndseed variable set here does not reseed the generator, setseed does.
* Each sample reloads the deck first, so the draws of the first load, made
* before the seed was set, are never used.
setseed SEED
let index = 0
while index < SAMPLES
  mc_source
  dc vgs 0 SWEEP_END SWEEP_STEP

  * Threshold at constant current
  let id = -(SIGN) * i(vd)
  meas dc vgs_target when id=TARGET
  let vt = (SIGN) * vgs_target

  * Current at 0.3 V overdrive
  let vgs_on = vgs_target + (SIGN) * 0.3
  meas dc id_on find id at=$&vgs_on

  echo "sample $&index $&vt $&id_on"
  let index = index + 1
end
quit
.endc
.end
