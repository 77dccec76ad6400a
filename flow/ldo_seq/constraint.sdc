# ==============================================================================
# constraint.sdc : timing constraints of the wake-up sequencer
# ==============================================================================
current_design ldo_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
set input_share  0.2
set output_share 0.2
set inputs       [get_ports {en por_n pgood}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# en, por_n and pgood change with no relation to clk, so their budgets bound
# only the wire to the first synchroniser stage. A change inside the window
# can leave that stage metastable, and the second stage gives it a whole
# period to settle before any state sees it, so at worst the change is taken
# one cycle later. The release of en and por_n is timed as recovery at both
# stages, and the second stage still holds zero there.
set_input_delay  -clock clk -max [expr {$input_share * $period}]  $inputs
set_input_delay  -clock clk -min 0                                $inputs
set_output_delay -clock clk -max [expr {$output_share * $period}] $outputs
set_output_delay -clock clk -min 0                                $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
