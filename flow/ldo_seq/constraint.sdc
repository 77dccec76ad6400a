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
# Asynchronous inputs
# ------------------------------------------------------------------------------
# en, por_n and pgood change with no relation to clk, and each passes two
# synchroniser flops before any state sees it. Their hold and removal checks
# are false, so the flow puts no delay cells on them. Only their wire to the
# synchroniser is bounded, with the clock latency left out, and the zero
# input delay just gives the paths a launch clock.
set async_inputs [get_ports {en por_n pgood}]
set async_bound  2.0

set_input_delay -clock clk 0 $async_inputs
set_false_path  -hold -from $async_inputs
set_max_delay   -ignore_clock_latency $async_bound -from $async_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each load is the pin's switching charge over vdd, greatest of the five
# corners of the pinload bench (extracted core), plus 0.2 fF/um of route.
#   pin       gates     route
#   en_bias   26.9 fF   220 um to ldo_bias, ldo_divider, ldo_pgood and ldo_raildiv
#   en_amp    56.2 fF   250 um to ldo_ota, ldo_buffer, ldo_pass and ldo_ilim
#   ilim[*]    1.2 fF   150 um to ldo_ilim
# READY leaves the macro, and 50 fF is its budget.
set output_share 0.2
set outputs      [all_outputs]

set_load 0.071 [get_ports en_bias]
set_load 0.107 [get_ports en_amp]
set_load 0.032 [get_ports {ilim[*]}]
set_load 0.050 [get_ports ready]

set_output_delay -clock clk -max [expr {$output_share * $period}] $outputs
set_output_delay -clock clk -min 0                                $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
