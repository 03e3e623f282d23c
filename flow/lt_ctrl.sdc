current_design lt_ctrl

# clocks
# ring16 is set above the drawn ring's highest frequency at ff (2503.6 MHz in CI, so 156.5 MHz after the
# prescaler), rounded up to 160 MHz
set ref_period 20.0
set ring16_period 6.25

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name ring16 -period $ring16_period [get_ports ring16]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# apb and reset, from the tile's logic on clk_ref
set bus_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr irq}]
set core_outputs [get_ports {en frc_en frc_sel[*] cp_en band[*] code[*] p[*] ext sel[*] gate clr}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay [expr {0.3 * $ref_period}] -clock clk_ref $bus_inputs
set_output_delay [expr {0.3 * $ref_period}] -clock clk_ref $bus_outputs
set_load 0.02 [all_outputs]

# outputs to lt_core must settle within 6 ns of clk_ref's rising edge, because lt_mmd captures p and ext half
# a reference period later
set_output_delay [expr {$ref_period - 6.0}] -clock clk_ref $core_outputs

# the comparator outputs of lt_vwin and the phase window's slip are asynchronous, and each goes only into
# the two-flop synchroniser u_sync
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {guard_lo guard_hi edge_lo edge_hi slip}]
set_false_path -from [get_ports {guard_lo guard_hi edge_lo edge_hi slip}]

# crossings inside each lt_count (u_count and u_mon.u_count)
# the count window enters the ring16 domain through the two-flop synchroniser u_window_sync. Its wire to the
# first stage is kept within one ring16 period so that the settling time is not used up, and it has no hold
# relation to ring16.
set window_launch [get_cells {*u_count.window$*}]
set window_meta [get_cells {*u_count.u_window_sync.meta$*}]
set_max_delay -ignore_clock_latency $ring16_period -from $window_launch -to $window_meta
set_false_path -hold -from $window_launch -to $window_meta

# the acknowledge (window_last) returns to clk_ref through the two-flop synchroniser u_ack_sync, bounded the
# same way
set ack_launch [get_cells {*u_count.window_last$*}]
set ack_meta [get_cells {*u_count.u_ack_sync.meta$*}]
set_max_delay -ignore_clock_latency $ring16_period -from $ack_launch -to $ack_meta
set_false_path -hold -from $ack_launch -to $ack_meta

# ring_hold loads on the same ring16 edge as the falling window_last, and count takes it only once that fall
# has passed both stages of u_ack_sync, at least two clk_ref periods later. A data path within one clk_ref
# period therefore leaves a full period of margin, and the bus has no hold relation to clk_ref.
set hold_launch [get_cells {*u_count.ring_hold[*}]
set count_capture [get_cells {*u_count.count[*}]
set_max_delay -ignore_clock_latency $ref_period -from $hold_launch -to $count_capture
set_false_path -hold -from $hold_launch -to $count_capture

# rst_n clears the ring16 reset synchroniser (ring_rst) at once, and its release reaches the other ring16
# flops only through ring_rst's two stages, so it has no timing relation to ring16
set_false_path -from [get_ports rst_n] -to [get_cells {*u_count.ring_rst[*}]
