# pa_ctrl constraints
current_design pa_ctrl

# 16 MHz system clock
# Keep the name clk_period, from which the flow takes the period for synthesis.
set clk_period 62.5
set io_fraction 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Budget ports to a fifth of the period
set_input_delay [expr {$clk_period * $io_fraction}] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock CLK [all_outputs]
set_load 0.01 [all_outputs]
