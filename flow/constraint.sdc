# Band calibration logic constraints

current_design band_cal

# Clocks
# div_clk is the VCO divided by 16, at most 409 MHz at the fast corner. The 2.2 ns
# period leaves 10% above that.
set ref_period 25.0
set div_period 2.2
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# Gated count clock
# count_clk is div_clk through the AND gate behind the enable latch. It keeps div_clk's
# name, so OpenSTA times the count flops through the gate's clock input and checks the
# enable against div_clk at the gate. A generated clock on the gate's output gave the same
# count paths here but dropped that gating check, so none is created.
set count_gate [get_pins -of_objects [get_nets count_clk] -filter "direction == output"]
set enable_latch [get_cells -of_objects \
                    [get_pins -of_objects [get_nets gate_open] -filter "direction == output"]]
if { [llength $count_gate] != 1 || [llength $enable_latch] != 1 } {
  error "constraint: the count clock gate or its enable latch was not found"
}

# Enable latch
# count_clock_on comes from the reference domain and changes only while the count domain
# is idle or cleared, so the latch lends it no time. The gating check then counts from the
# latch opening on div_clk low.
set_max_time_borrow 0.0 $enable_latch

# Reference and count domains
# The two sources are unrelated, and every crossing has a synchroniser or a handshake.
set_clock_groups -asynchronous -group {ref_clk} -group {div_clk}

# Uncertainty
# The divided VCO and the reference have jitter far below 50 ps, and the 5% derates
# below carry the on-chip variation.
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count domain clear
# count_clear_n clears the count domain asynchronously. Its release is an asynchronous
# path, because the window enable is low whenever the clear is released, so no count
# flop can change state at the next count_clk edge. Recovery and removal against
# div_clk bear on nothing, and the reference-domain flops on the same net keep theirs.
set_false_path -through [get_nets count_clear_n] -to [get_clocks div_clk]

# Static configuration
# target, window_log2, wait_cycles, settle_cycles and manual_code are held still while
# a search or a manual readback runs, so no path from them is timed.
set static_inputs [get_ports {target[*] window_log2[*] wait_cycles[*] settle_cycles[*] manual_code[*]}]
set_false_path -from $static_inputs

# Port drive and load
set timed_inputs [concat [get_ports {rst_n en cal_start manual}] $static_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# Each port gets a fifth of the reference period outside the block. en, cal_start and
# manual go to synchronisers, and rst_n is released on the reference clock. The static
# inputs get the same delays, which their false paths then leave untimed.
set io_delay [expr { 0.2 * $ref_period }]
set_input_delay -max $io_delay -clock ref_clk $timed_inputs
set_input_delay -min 0.0 -clock ref_clk $timed_inputs
set_output_delay -max $io_delay -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]
