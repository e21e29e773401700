source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell route_100
    set length 100.0
    set route [shielded_route net in points [list 0 0 $length 0]]
    set outer [dict get $route outer]

    # both ends down to metal1
    foreach end [dict get $route ends] {
        stack {*}$end 1 3
    }

    # aggressor line beside the outer shield, the whole length
    set agg_width 0.4
    set agg_y [expr {$outer + 0.5 + $agg_width / 2.0}]
    wire m3 $agg_width 0 $agg_y $length $agg_y

    # aggressors crossing under and over, tied to the line
    foreach x {10 30 50 70 90} {
        wire m1 1.0 $x -3.0 $x $agg_y
        stack $x $agg_y 1 3
    }
    foreach x {20 40 60 80} {
        wire m5 1.0 $x -3.0 $x $agg_y
        stack $x $agg_y 3 5
    }

    # ports, in the schematic's order
    port_label in m3 {*}[lindex [dict get $route ends] 0]
    port_label agg m3 5.0 $agg_y
    lassign [dict get $route anchor] layer x1 y1 x2 y2
    port_label vss $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    finish_cell route_100
} problem]} {
    puts stderr "route_100: $problem"
    exit 1
}
exit 0
