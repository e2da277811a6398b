# ---------------------------------------------------------------------------
# roundtrip.tcl  Wire C and Rpi of the test nets under one group
# ---------------------------------------------------------------------------

# design
read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @TOP@
set_cmd_units -capacitance fF

# An OpenSTA session keeps the first wire load it is given and ignores a
# later set_wire_load_model, so each group runs in a process of its own.
set_wire_load_model -name @GROUP@ -library @LIBRARY@

# reports
puts "==== roundtrip units"
report_units
foreach {net driver} {@NETS@} {
    puts "==== roundtrip net $net"
    report_net -digits 6 $net
    puts "==== roundtrip dcalc $net"
    report_dcalc -from $driver/A -to $driver/X -digits 6
}
puts "==== roundtrip done"
