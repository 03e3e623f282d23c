read_db $::env(LT_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(LT_SLOW_LIB)
read_liberty -corner fast $::env(LT_FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(LT_SDC_FILE)
read_spef $::env(LT_RESULTS)/6_final.spef
sta::set_recovery_removal_checks_enabled 1

# slack
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock -digits 3 -group_path_count 3
    report_checks -path_delay min -scenes $corner -format full_clock -digits 3 -group_path_count 3
}
report_checks -unconstrained -path_delay max -to [all_outputs] -format end
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "lt_figure setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "lt_figure hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# antennas
set antenna_log $::env(LT_WORK)/antenna.rpt
check_antennas -report_file $antenna_log

# cell area without fill, tap and decap cells
set block [ord::get_db_block]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [string match {*__tapvpwrvgnd*} [$master getName]]
        || [string match {*__decap*} [$master getName]] || [string match {*__fill*} [$master getName]]} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    incr cells
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "lt_figure area_um2 [format %.1f [expr {$area / ($micron * $micron)}]]"
puts "lt_note logic cells $cells"
set core [$block getCoreArea]
puts "lt_note core [format %.2f [expr {[$core dx] / double($micron)}]] x [format %.2f [expr {[$core dy] / double($micron)}]] um"

# netlist with supplies for lvs
write_verilog -include_pwr_gnd $::env(LT_WORK)/lvs.v
