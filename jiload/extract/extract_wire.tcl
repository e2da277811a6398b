# ---------------------------------------------------------------------------
# extract_wire.tcl  Draw and extract one straight test wire
# ---------------------------------------------------------------------------

# Left to itself, Magic reports a script error and still exits with 0.
proc fail {message} {
    puts "Error: $message"
    exit 1
}

if {[catch {

    # run settings
    set cell   $env(JILOAD_WIRE)
    set layer  $env(JILOAD_LAYER)
    set width  $env(JILOAD_WIDTH)
    set length $env(JILOAD_LENGTH)
    set pitch  $env(JILOAD_TAP_PITCH)

    # drawing
    # The wire lies on its own over field, so its only neighbour is the
    # substrate. The labels are squares of the wire's width, so resistance is
    # measured between points half a width inside each end.
    load $cell -silent
    box values 0um 0um ${length}um ${width}um
    paint $layer

    box values 0um 0um ${width}um ${width}um
    label A c $layer
    port make 1

    # Taps split the resistance network into segments of at most one pitch.
    # Only A is a port, because Magic 8.3.629 crashes in extresist when two
    # ports of one net are shorted.
    set taps [expr {int(ceil(($length - $width) / $pitch - 1e-9))}]
    for {set index 1} {$index < $taps} {incr index} {
        set left [expr {$index * $pitch}]
        box values ${left}um 0um [expr {$left + $width}]um ${width}um
        label T$index c $layer
    }
    box values [expr {$length - $width}]um 0um ${length}um ${width}um
    label B c $layer
    save $cell

    # capacitance
    extract path [pwd]
    extract all

    # resistance network
    ext2sim labels on
    ext2sim
    extresist tolerance 1
    extresist simplify off
    extresist all
    if {![file isfile $cell.res.ext]} {
        fail "extresist wrote no $cell.res.ext"
    }

} message]} {
    fail $message
}

quit -noprompt
