# ---------------------------------------------------------------------------
# constraint.sdc  Clock and port delays of mac8
# ---------------------------------------------------------------------------

current_design mac8

set clock_period 5.0
set io_share     0.2

create_clock -name core_clock -period $clock_period [get_ports clk]
set_input_delay  [expr {$clock_period * $io_share}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_share}] -clock core_clock [all_outputs]
