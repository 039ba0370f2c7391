* Pivots down to 1e-17 are taken. The extracted Rdeg holds each rppd body
* as a node with only capacitance, which signoff ties to ground with 1e15
* ohm, below the default pivtol of 1e-13. Under the default the operating
* point filled the matrix, took minutes and at ss_cold_fast_rc hit a singular
* matrix at a head of the string, xfree.xrdeg.net_47_33_3_65.
.options pivtol=1e-17

* The plan's replica loop with an ideal error amplifier: IBIAS through four
* Ra strings drives a replica with the voltage from each string's A to the
* tap of the trim code, and the replica's output current difference is held
* at 4 IBIAS. G is then 1 / Ra at every corner and code. The strings and the
* SEL nets come from the trim include.
IBIAS 0 ra0 10u
XRA1 ra0 ra1 sense1 ra_string
XRA2 ra1 ra2 sense2 ra_string
XRA3 ra2 ra3 sense3 ra_string
XRA4 ra3 ra4 sense4 ra_string
VRA4 ra4 0 0
BDRIVE drive 0 V = v(sense1) + v(sense2) + v(sense3) + v(sense4)
ERP rinp vcm drive 0 0.5
ERN rinn vcm drive 0 -0.5
XREPLICA vdd 0 rinp rinn rhp rhn rhp rhn vcm vtune sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ota_fd
VRHP rhp rhold 0
VRHN rhn rhold 0
VRHOLD rhold 0 0.65
BTUNE vtune_amp 0 V = max(0, min(0.9, 1e5 * (40u - (i(VRHP) - i(VRHN)))))

* The loop's own pole, far below the band, as the tuning block's capacitor gives
RTUNE vtune_amp vtune 1Meg
CTUNE vtune 0 100p
