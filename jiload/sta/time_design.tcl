# ---------------------------------------------------------------------------
# time_design.tcl  Time a mapped netlist against a virtual clock
# ---------------------------------------------------------------------------

# design
read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @TOP@
set_cmd_units -time ns -capacitance pF

# constraints
create_clock -name vclk -period 10
set_input_delay  0     -clock vclk [all_inputs]
set_output_delay 0     -clock vclk [all_outputs]
set_load         0.005 [all_outputs]

# reports
# Each marker opens a section of the log for the checker. Any line from
# check_setup is a fault, because it prints only missing or broken constraints.
# The large path count lists every endpoint once.
puts "==== mapcheck check_setup"
check_setup -verbose
puts "==== mapcheck worst_path"
report_checks -path_delay max -digits 4
puts "==== mapcheck endpoints"
report_checks -path_delay max -digits 4 -format end -group_path_count 100000 -endpoint_path_count 1
puts "==== mapcheck done"
