source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# The kit's setup drops ng of the MOS and b of rppd, and merges parallel MOS
# and series or parallel rppd before it holds the sums to 1 %. Both netlists
# list the same devices one by one, so we compare them one by one with ng and
# b. Merged, one of the 43 Rdeg units between SA and T0 could be 40 % too
# long and pass.
foreach circuit {-circuit1 -circuit2} {
    set present [cells list -all $circuit]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {[lsearch $present $device] < 0} continue
        property "$circuit $device" create {ng integer}
        property "$circuit $device" parallel disable
    }
    if {[lsearch $present rppd] >= 0} {
        property "$circuit rppd" create {b integer}
        property "$circuit rppd" series disable
        property "$circuit rppd" parallel disable
    }
}
