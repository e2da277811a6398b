# ---------------------------------------------------------------------------
# extract_cell.tcl  Magic extraction of one standard cell
# ---------------------------------------------------------------------------

# A failed step must end Magic with a nonzero status. Left to itself, Magic
# reports a script error and still exits with 0 once stdin is closed.
proc fail {message} {
    puts "Error: $message"
    exit 1
}

if {[catch {

    # run settings
    set cell    $env(JILOAD_CELL)
    set layouts $env(JILOAD_LAYOUTS)
    set netlist $env(JILOAD_NETLIST)

    # layout
    # The cell is loaded by its full path, because a load that misses the
    # search path makes a new empty cell instead of failing.
    set layout [file join $layouts $cell.mag]
    if {![file isfile $layout]} {
        fail "layout $layout is missing"
    }
    load [file join $layouts $cell]

    # extraction
    # ext2spice reads the .ext files from the working folder, so the
    # extract path must be that folder.
    extract path [pwd]
    extract all

    # netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $netlist
    if {![file isfile $netlist]} {
        fail "ext2spice wrote no $netlist"
    }

} message]} {
    fail $message
}

quit -noprompt
