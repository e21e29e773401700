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

    # input device at the far end, its gate level with the route
    lassign [lindex [dict get $route ends] 1] end_x end_y
    set plain {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
    device min sg13_hv_nmos [expr {$end_x + 2.0}] $end_y w 2.0 l 2.0 {*}$plain
    lassign [pin min G] gate_x gate_y
    select cell min
    move down [expr {$gate_y - $end_y}]um
    select clear
    lassign [terminal_via min G] gate_x gate_y
    wire m2 0.3 $end_x $end_y $gate_x $gate_y

    # drain up to its port, source to the ring
    lassign [terminal_via min D] drain_x drain_y
    lassign [extent min] device_left device_bottom device_right device_top
    set out_y [expr {$device_top + 0.6}]
    wire m2 0.3 $drain_x $drain_y $drain_x $out_y
    lassign [pin min S] source_x source_y
    set inner [list [expr {$device_left - 0.6}] [expr {$device_bottom - 0.6}] \
        [expr {$device_right + 0.6}] [expr {$out_y + 0.6}]]
    wire m1 0.26 $source_x $source_y [lindex $inner 2] $source_y

    # upper shield plate over to the ring, clear of the gate line
    set outer_width [dict get $route outer]
    set strap_low [expr {$end_y + $outer_width - 0.4}]
    set strap_high [expr {$end_y + $outer_width}]
    rect m4 [expr {$end_x - 2.0}] $strap_low [lindex $inner 0] $strap_high
    add_anchor vss m4 [expr {[lindex $inner 0] - 0.46}] $strap_low [lindex $inner 0] $strap_high
    add_anchor vss m1 [lindex $inner 2] [expr {$source_y - 0.2}] [expr {[lindex $inner 2] + 0.46}] [expr {$source_y + 0.2}]
    guard_ring vss {*}$inner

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
    port_label out m2 $drain_x $out_y
    lassign [dict get $route anchor] layer x1 y1 x2 y2
    port_label vss $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    finish_cell route_100
} problem]} {
    puts stderr "route_100: $problem"
    exit 1
}
exit 0
