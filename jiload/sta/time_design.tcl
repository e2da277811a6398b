# ---------------------------------------------------------------------------
# time_design.tcl  Time a mapped netlist against its clock
# ---------------------------------------------------------------------------

# design
read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @TOP@
set_cmd_units -time ns -capacitance pF

# constraints
# The clock is the design's port clk. It is ideal: no latency, and OpenSTA
# gives each CLK pin a zero slew, so every CLK->Q arc is read at zero clock
# transition. The zero input and output delays stand for registers on the
# same clock just outside the ports.
create_clock -name clk -period 10 [get_ports clk]
set_input_delay  0     -clock clk [all_inputs -no_clocks]
set_output_delay 0     -clock clk [all_outputs]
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
