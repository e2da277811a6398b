# ---------------------------------------------------------------------------
# dcalc_bench.tcl  Delay calculation of whole placed designs
# ---------------------------------------------------------------------------

# libraries
# The kit's Liberty comes first and the cut of the project's Liberty holds
# no cell, so every pin capacitance comes from the kit.
read_liberty {@KIT@}
read_liberty {@GROUPS@}

# Set/clear arcs are left out of delay calculation by default. They are
# switched on because Jiload computes every timing group.
sta::set_preset_clr_arcs_enabled 1
puts "==== dcalcbench threads [sta::thread_count]"

# designs, one after the other
foreach {design netlist} {@DESIGNS@} {
    read_verilog $netlist
    link_design $design
    set_wire_load_model -name @GROUP@ -library @LIBRARY@
    set_input_transition @SLEW@ [all_inputs]

    puts "==== dcalcbench design $design"
    if {@DEBUG@} {
        sta::set_debug delay_calc 3
    }
    sta::find_delays
    sta::set_debug delay_calc 0
}
puts "==== dcalcbench done"
