# ---------------------------------------------------------------------------
# dcalc_bench_netlist.tcl  Verilog netlist of a placed database
# ---------------------------------------------------------------------------

read_db {@DATABASE@}
write_verilog {@NETLIST@}
puts "==== netlist done"
