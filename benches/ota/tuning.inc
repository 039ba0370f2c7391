* Every node gets 1e12 ohm to ground. Without it the operating point with
* the extracted leaves at ss_cold_fast_rc reported a singular matrix at a
* node of Rdeg, failed gmin stepping and ran for minutes.
.options rshunt=1e12

* The plan's replica loop with an ideal error amplifier: IBIAS through four
* Rdeg strings at tap T3 drives a replica, whose output current difference
* is held at 4 IBIAS. G is then 1 / Ra at every corner.
IBIAS 0 ra0 10u
XRA1 ra0 t1_0 t1_1 t1_2 ra1 t1_4 t1_5 t1_6 t1_7 0 ota_rdeg
XRA2 ra1 t2_0 t2_1 t2_2 ra2 t2_4 t2_5 t2_6 t2_7 0 ota_rdeg
XRA3 ra2 t3_0 t3_1 t3_2 ra3 t3_4 t3_5 t3_6 t3_7 0 ota_rdeg
XRA4 ra3 t4_0 t4_1 t4_2 ra4 t4_4 t4_5 t4_6 t4_7 0 ota_rdeg
VRA4 ra4 0 0
EDRIVE drive 0 ra0 ra4 1
ERP rinp vcm drive 0 0.5
ERN rinn vcm drive 0 -0.5
XREPLICA vdd 0 rinp rinn rhp rhn rhp rhn vcm vtune off off off on off off off off ota_fd
VRHP rhp rhold 0
VRHN rhn rhold 0
VRHOLD rhold 0 0.65
BTUNE vtune_amp 0 V = max(0, min(0.9, 1e5 * (40u - (i(VRHP) - i(VRHN)))))

* The loop's own pole, far below the band, as the tuning block's capacitor gives
RTUNE vtune_amp vtune 1Meg
CTUNE vtune 0 100p

