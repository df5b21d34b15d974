# ============================================================================
# kbs_cal.sdc  Timing constraints of the calibration logic
# ============================================================================

# asap7 libraries are in ps and fF

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set clk_period 4000

create_clock -name ref_clk -period $clk_period [get_ports clk]

# Top of the fastest band at ff (8.1 GHz) over the smallest divide ratio
# (14) is 579 MHz, so 1600 ps covers every divider output with margin.
create_clock -name div_clk -period 1600 [get_ports div_clk]

# Only the registered Gray count crosses from div_clk, into the two-flop
# sampler, and the shared reset enters div_clk's own synchroniser.
set_clock_groups -asynchronous -group {ref_clk} -group {div_clk}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# The register host and the analog blocks sit in the reference domain and
# each take 40% of the period.
set io_delay [expr {0.4 * $clk_period}]

set data_inputs [get_ports {reg_address* reg_write_data* reg_write}]

set_input_delay  $io_delay -clock ref_clk $data_inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]

# The reset is asserted asynchronously and released through its
# synchronisers, whose recovery and removal are timed against ref_clk.
set_input_delay  $io_delay -clock ref_clk [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs [get_ports rst_n]]
set_load 2.0 [all_outputs]
