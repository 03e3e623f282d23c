# the flow's repair after detailed routing, with diodes and the same margin, so that one more routing pass is
# enough where one is needed
set passes 0
while {[check_antennas] && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas -diode_only -ratio_margin 50
    detailed_route {*}$::all_args
    incr passes
}
puts "lt_antenna_passes $passes"
