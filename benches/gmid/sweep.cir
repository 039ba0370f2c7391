* gm/ID sweep of DEVICE at CORNER and TEMPERATURE C, W = 10 um, ng = 1
.lib MODELS mos_CORNER
.temp TEMPERATURE
.param l_um=0.13

* The swept sources hold |VGS|, |VDS| and |VSB|, and POLARITY turns them onto
* the device. The body goes below the NMOS source and above the PMOS source.
Vgs gate_magnitude 0 0
Vds drain_magnitude 0 0
Vsb body_magnitude 0 0
Egate g 0 gate_magnitude 0 POLARITY
Edrain d 0 drain_magnitude 0 POLARITY
Ebody b 0 0 body_magnitude POLARITY
XM1 d g 0 b DEVICE w=10u l={l_um*1u} ng=1

.control
set num_threads=1

foreach l_um 0.13 0.25 0.5 1 2
  alterparam l_um=$l_um
  reset

  * Saves are dropped by reset, so they follow it
  save v(gate_magnitude) @n.xm1.nDEVICE[ids] @n.xm1.nDEVICE[gm] @n.xm1.nDEVICE[gds]
  save @n.xm1.nDEVICE[gmb] @n.xm1.nDEVICE[cgg] @n.xm1.nDEVICE[cgsol] @n.xm1.nDEVICE[cgdol]

  * The input pair has its gate and drain at VCM, so its VDS is its VGS,
  * down to 0.14 V at ff and 125 C. Hence the lowest VDS of 0.1 V.
  foreach vds_v 0.1 0.15 0.2 0.3 0.6
    alter vds dc = $vds_v
    foreach vsb_v 0 0.2 0.4 0.6
      alter vsb dc = $vsb_v

      * VSB = 0 keeps the 10 mV step in VGS that the sizing was set on. The
      * body-biased curves take 20 mV, which holds each table under 7 MB.
      set vgs_step = 0.02
      if $vsb_v = 0
        set vgs_step = 0.01
      end
      dc vgs 0 1.2 $vgs_step

      * Figures per point
      * PSP's cgg leaves out the overlaps, which it gives as cgsol and cgdol.
      * We take Cgg as their sum, the gate capacitance that an AC run sees.
      let width = @n.xm1.nDEVICE[w]
      let current = abs(@n.xm1.nDEVICE[ids])
      let gm_over_id = abs(@n.xm1.nDEVICE[gm]) / current
      * ID/W in A/m, which is uA/um
      let id_over_w = current / width
      let gm_over_gds = abs(@n.xm1.nDEVICE[gm]) / abs(@n.xm1.nDEVICE[gds])
      let cgg_over_w = (@n.xm1.nDEVICE[cgg] + @n.xm1.nDEVICE[cgsol] + @n.xm1.nDEVICE[cgdol]) / width * 1e9
      let gmb_over_gm = abs(@n.xm1.nDEVICE[gmb]) / abs(@n.xm1.nDEVICE[gm])
      let vgs_v = v(gate_magnitude)

      * One line per point: L (um), VDS, VSB, VGS, gm/ID (1/V), ID/W (uA/um), gm/gds, Cgg/W (fF/um), gmb/gm
      let index = 0
      while index < length(vgs_v)
        let vgs_point = vgs_v[index]
        let gm_over_id_point = gm_over_id[index]
        let id_over_w_point = id_over_w[index]
        let gm_over_gds_point = gm_over_gds[index]
        let cgg_over_w_point = cgg_over_w[index]
        let gmb_over_gm_point = gmb_over_gm[index]
        echo "point $l_um $vds_v $vsb_v $&vgs_point $&gm_over_id_point $&id_over_w_point $&gm_over_gds_point $&cgg_over_w_point $&gmb_over_gm_point"
        let index = index + 1
      end
    end
  end
end

quit
.endc
.end
