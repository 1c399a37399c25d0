# ---------------------------------------------------------------------------
# pll_ctrl.sdc : clocks, port budgets and crossings of pll_ctrl
# ---------------------------------------------------------------------------

set clk_period      10.0
set fb_period       8.965
set port_budget     [expr {0.3 * $clk_period}]

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# fb_div2 runs at 5.354 GHz / 48 = 111.5 MHz at the fastest band and slower
# at every other, so this period is the worst case for its own domain.
create_clock -name fb_div2 -period $fb_period [get_ports fb_div2]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# The only paths from fb_div2 into clk are the Gray-coded edge counts into
# their two-flop synchronisers. Each is bounded to one clk period of data
# path alone, which is what -datapath_only gives in other timers, and their
# hold check has no meaning between asynchronous clocks.
set_max_delay $clk_period -ignore_clock_latency \
    -from [get_clocks fb_div2] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb_div2] -to [get_clocks clk]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------
# rst_n reaches only the clear pins of the two reset synchronisers, and the
# window comparators only their synchroniser in clk. Their input delay gives
# the paths a start in clk, and each is bounded like the counts, with no hold
# or removal check. The synchronised releases are timed in their own domains.
set async_inputs [get_ports {rst_n vi_low vi_high}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Register port and outputs
# ---------------------------------------------------------------------------
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock clk -max $port_budget $register_inputs
set_input_delay  -clock clk -min 0.0          $register_inputs

# The analog controls and status flags are registered in clk and get the
# register port's budget.
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0          [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
