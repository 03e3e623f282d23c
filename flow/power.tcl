read_db $::env(LT_RESULTS)/6_final.odb
read_liberty $::env(LT_TT_LIB)
set ::clock_tree_built 1
read_sdc $::env(LT_SDC_FILE)
# ring16 at the 1.2 GHz operating point, and no derate
create_clock -name ring16 -period [expr {1000.0 / 75.0}] [get_ports ring16]
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
read_spef $::env(LT_RESULTS)/6_final.spef
read_vcd -scope $::env(LT_VCD_SCOPE) $::env(LT_VCD)
report_activity_annotation
report_power -digits 6
