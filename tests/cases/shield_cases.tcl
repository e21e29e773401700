# Run from the output folder.
set library [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout lib]
foreach part {draw shielded_route} {
    source [file join $library $part.tcl]
}

# aggressors of route_100: a line beside the outer shield, crossings under and over
proc aggressors {outer length} {
    set agg_y [expr {$outer + 0.7}]
    wire m3 0.4 0 $agg_y $length $agg_y
    foreach x {10 30 50 70 90} {
        wire m1 1.0 $x -3.0 $x $agg_y
        stack $x $agg_y 1 3
    }
    foreach x {20 40 60 80} {
        wire m5 1.0 $x -3.0 $x $agg_y
        stack $x $agg_y 3 5
    }
    port_label agg m3 5.0 $agg_y
}

proc ground_label {route} {
    lassign [dict get $route anchor] layer x1 y1 x2 y2
    port_label vss $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc start {name} {
    load $name
    box 0 0 0 0
}

# shielded route with the aggressors of route_100
start shield_good
set route [shielded_route net in points {0 0 100 0}]
aggressors [dict get $route outer] 100
port_label in m3 0 0
ground_label $route
save shield_good

# the same route as a plain wire, vss on a strip of its own
start shield_bare
wire m3 0.4 0 0 100 0
aggressors 0.9 100
port_label in m3 0 0
wire m1 1.0 -5 -3 -5 3
port_label vss m1 -5 0
save shield_bare

# shields left floating, vss on a strip of its own
start shield_floating
set route [shielded_route net in points {0 0 100 0}]
aggressors [dict get $route outer] 100
port_label in m3 0 0
wire m1 1.0 -5 -3 -5 3
port_label vss m1 -5 0
save shield_floating

# route with three bends and a line beside it
start shield_bent
set route [shielded_route net in points {0 0 40 0 40 30 80 30 80 10}]
port_label in m3 0 0
ground_label $route
wire m3 0.4 0 -1.6 41.6 -1.6 41.6 28.4
port_label agg m3 0 -1.6
save shield_bent

# A line of agg beside the open end of the route, 0.3 um from it, sets how
# much of the ground capacitance reaches agg.  Magic 8.3 gives 0.992 % at
# 2.08 um and 1.008 % at 2.12 um.
proc limit_case {name length} {
    start $name
    set route [shielded_route net in points {0 0 100 0} opening 4.0]
    port_label in m3 0 0
    ground_label $route
    set y [expr {0.2 + 0.3 + 0.2}]
    set end [expr {4.0 - 0.24 - 0.2}]
    wire m3 0.4 [expr {$end - $length}] $y $end $y
    port_label agg m3 [expr {$end - 0.2}] $y
    save $name
}
limit_case shield_inside 2.08
limit_case shield_past 2.12

puts "shield cases done"
