# ---------------------------------------------------------------------------
# dcalc.tcl  Gate and wire figures of the parity drivers
# ---------------------------------------------------------------------------

# timing_type     edge role
array set roles {
    combinational         combinational
    three_state_enable    {tristate enable}
    three_state_disable   {tristate disable}
    rising_edge           {Reg Clk to Q}
    falling_edge          {Reg Clk to Q}
    preset                {Reg Set/Clr}
    clear                 {Reg Set/Clr}
}

proc cell_library {instance} {
    set cell [get_property [get_cells $instance] liberty_cell]
    return [get_name [get_property $cell library]]
}

proc tested_edge {driver related out type sense} {
    global roles
    if {![info exists roles($type)]} {
        error "driver $driver: timing_type $type has no known edge role"
    }
    set name "$driver/$related -> $driver/$out $roles($type)"
    set chosen {}
    foreach edge [get_timing_edges -to [get_pins $driver/$out]] {
        if {[get_full_name $edge] eq $name && [get_property $edge sense] eq $sense} {
            lappend chosen $edge
        }
    }
    if {[llength $chosen] != 1} {
        error "driver $driver: [llength $chosen] timing edges are $sense $type\
               from $related to $out, expected one"
    }
    return [lindex $chosen 0]
}

proc pin_slews {pin} {
    set pin [get_pins $pin]
    return "[get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}

proc edge_delays {edge} {
    return "[get_property $edge delay_max_rise] [get_property $edge delay_max_fall]"
}

# design
foreach liberty {@LIBERTIES@} {
    read_liberty $liberty
    if {![info exists cells_library]} {
        set cells_library [get_name [lindex [get_libs *] 0]]
    }
}
read_verilog {@NETLIST@}
link_design @TOP@

# An OpenSTA session keeps the first wire load it is given and ignores a
# later set_wire_load_model, so each group runs in a process of its own.
set_wire_load_model -name @GROUP@ -library @LIBRARY@

# OpenSTA builds every wire-load net as a balanced tree until operating
# conditions are set, whatever tree_type the library gives.
set_operating_conditions -library $cells_library @CONDITIONS@

# input edges
# The port nets would carry the wire load too and slow each driver's input
# edge, so they get no load. No clock is defined, because an ideal clock
# times CLK to Q at a zero slew while the CLK pin still reports the port's.
foreach {port rise fall} {@PORTS@} {
    if {$rise == $fall} {
        set_input_transition $rise [get_ports $port]
    } else {
        set_input_transition -rise $rise [get_ports $port]
        set_input_transition -fall $fall [get_ports $port]
    }
    set_load 0 [get_nets $port]
}

# one timing group per driver
foreach {driver related out type sense} {@DRIVERS@} {
    if {[cell_library $driver] ne $cells_library} {
        error "driver $driver: cell comes from [cell_library $driver], not $cells_library"
    }
    set tested($driver) [tested_edge $driver $related $out $type $sense]
    foreach edge [get_timing_edges -to [get_pins $driver/$out]] {
        if {$edge ne $tested($driver)} {
            set_disable_timing $edge
        }
    }
}

# reports
puts "==== dcalc setup"
puts "group @GROUP@"
puts "library $cells_library"
report_units

# Graph figures are printed in fs. report_dcalc keeps the library's time
# unit for Delay and Slew but prints the driver waveform slew in fs.
set_cmd_units -time fs

foreach {driver related out type sense} {@DRIVERS@} {
    puts "==== dcalc report $driver"
    report_dcalc -from $driver/$related -to $driver/$out -digits 10

    puts "==== dcalc graph $driver"
    puts "edge [get_full_name $tested($driver)]"
    puts "sense [get_property $tested($driver) sense]"
    puts "input_slew [pin_slews $driver/$related]"
    puts "gate [edge_delays $tested($driver)]"
    puts "driver_pin_slew [pin_slews $driver/$out]"
    foreach {owner sink sink_pin} {@SINKS@} {
        if {$owner ne $driver} {
            continue
        }
        set wires [get_timing_edges -from $driver/$out -to $sink/$sink_pin]
        if {[llength $wires] != 1} {
            error "driver $driver: [llength $wires] wire edges reach $sink/$sink_pin, expected one"
        }
        puts "sink $sink wire [edge_delays [lindex $wires 0]]"
        puts "sink $sink slew [pin_slews $sink/$sink_pin]"
    }
}
puts "==== dcalc done"
