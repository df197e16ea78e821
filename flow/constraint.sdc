# ----------------------------------------------------------------------------
# constraint.sdc         clock, ports and derate of tmode
# ----------------------------------------------------------------------------

current_design tmode

# ---- clock -----------------------------------------------------------------

set clk_period 250.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derate ----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drive and load --------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- asynchronous inputs ---------------------------------------------------
# en, tm and trip enter through two-flop synchronisers and rst_n clears every
# register, so none is timed to clk. Each keeps a bound of a tenth of the
# period and has no hold check. The bound keeps the order in which en and trip
# change at their first stages, unless they change within 25 ns of each other.
# rst_n may also be released at any time, because every register but the
# synchronisers' first stages then loads its reset value, so only those can
# go metastable.

set asynchronous [get_ports {en tm trip rst_n}]

set_input_delay 0.0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency [expr {$clk_period / 10.0}] -from $asynchronous
set_false_path -hold -from $asynchronous

# ---- outputs ---------------------------------------------------------------
# A fifth of the period is left outside for count and pass.

set_output_delay -max [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_output_delay -min 0.0                    -clock clk [all_outputs]
