namespace eval side_channel {
    # NW.b1 between wells of different nets, with room for a tie below a ring
    variable gap 4.0
    variable width 0.4
    variable pitch 0.8
}

# stack_arrays SHELVES: shelves of arrays one above another from y 0, the
# arrays of a shelf side by side from x 0, each in its guard ring
#
# Each tier of a shelf is {PROCEDURE OPTIONS NET TYPE ?RISE?}: mirror_array or
# matched_pair with its options, the net and type of its ring, and how far it
# stands above the foot of its shelf.  A rise lifts the stubs of an array
# clear of those of the arrays to its left, which they cross on the way to
# the channel.  Returns the arrays, each with its ring's outer box (ring), the
# box of the ring and its well (outline) and the ring's tie {net layer x y}.
proc stack_arrays {shelves} {
    variable ::side_channel::gap
    variable ::guard_ring::well_enclosure
    set rules $::unit_array::rules
    set margin [expr {[dict get $rules clearance] + $::guard_ring::width}]
    set stacked {}
    set foot {}
    foreach shelf $shelves {
        set right {}
        set roof {}
        foreach tier $shelf {
            lassign $tier procedure options net type rise
            set well [expr {$type eq "n" ? $well_enclosure : 0}]
            set y 0
            if {$foot ne ""} {
                set y [expr {$foot + $gap + $well + $margin}]
            }
            if {$rise ne ""} {
                set y [expr {$y + $rise}]
            }

            # unit_array puts every other bus, the first included, left of x
            set x 0
            if {$right ne ""} {
                set nets [lsort -unique [concat {*}[dict values \
                    [dict filter $options key gate gates source drains]]]]
                set left_buses [expr {([llength $nets] + 1) / 2}]
                set x [expr {$right + $gap + $well + $margin + [dict get $rules clearance]
                    + [dict get $rules bus_width] + ($left_buses - 1) * [dict get $rules bus_pitch]}]
            }

            set array [$procedure {*}$options x $x y $y]
            lassign [enclose_array $array $net $type] outer tie
            lassign $outer x1 y1 x2 y2
            set outline [list [expr {$x1 - $well}] [expr {$y1 - $well}] \
                [expr {$x2 + $well}] [expr {$y2 + $well}]]
            dict set array ring $outer
            dict set array outline $outline
            dict set array tie [concat [list $net] $tie]
            set right [lindex $outline 2]
            if {$roof eq "" || [lindex $outline 3] > $roof} {
                set roof [lindex $outline 3]
            }
            lappend stacked $array
        }
        set foot $roof
    }
    return $stacked
}

# side_channel ARRAYS ORDER: a metal4 trunk for each net of ORDER, from the
# left, beside the left end of the arrays of stack_arrays
#
# Every bus leaves at its top end on metal5 straight to the left, over the
# array, and drops onto its trunk.  A ring tied through a metal1 tab leaves
# from the tab in the same way.  Returns net -> {x low high stubs} of each
# trunk, low and high being the lowest and highest points on it and stubs
# the heights of its stubs.
proc side_channel {arrays order} {
    variable ::side_channel::gap
    variable ::side_channel::width
    variable ::side_channel::pitch

    # points on the nets
    set points {}
    set left {}
    foreach array $arrays {
        dict for {net bus} [dict get $array buses] {
            lassign $bus bus_x low end
            lappend points [list $net $bus_x [expr {$end - $width / 2.0}] 4]
        }
        lassign [dict get $array tie] net layer tie_x tie_y
        if {$layer eq "m1"} {
            lappend points [list $net $tie_x $tie_y 1]
        }
        set outline_left [lindex [dict get $array outline] 0]
        if {$left eq "" || $outline_left < $left} {
            set left $outline_left
        }
    }

    # trunk places
    set trunks [dict create]
    set trunk_x [expr {$left - $gap - $width / 2.0 - ([llength $order] - 1) * $pitch}]
    foreach net $order {
        dict set trunks $net [list $trunk_x {} {} {}]
        set trunk_x [expr {$trunk_x + $pitch}]
    }

    # Every stub runs over the channel and every array between its point and
    # the channel, so stubs of different nets must stand a pitch apart.
    foreach first $points {
        lassign $first net x y
        foreach second $points {
            lassign $second other other_x other_y
            if {$other ne $net && abs($other_y - $y) < $pitch - 0.001} {
                error "stubs of $net and $other meet at y $y and $other_y"
            }
        }
    }

    # stubs
    foreach point $points {
        lassign $point net x y level
        if {![dict exists $trunks $net]} {
            error "net $net has no trunk in the side channel"
        }
        lassign [dict get $trunks $net] trunk_x low high stubs
        stack $x $y $level 5
        wire m5 $width $x $y $trunk_x $y
        stack $trunk_x $y 4 5
        if {$low eq "" || $y < $low} {
            set low $y
        }
        if {$high eq "" || $y > $high} {
            set high $y
        }
        dict set trunks $net [list $trunk_x $low $high [lsort -real -unique [concat $stubs $y]]]
    }

    # trunks
    set half [expr {$width / 2.0}]
    dict for {net trunk} $trunks {
        lassign $trunk trunk_x low high
        if {$low eq ""} {
            error "net $net of the side channel reaches no array"
        }
        rect m4 [expr {$trunk_x - $half}] [expr {$low - $half}] \
            [expr {$trunk_x + $half}] [expr {$high + $half}]
    }
    return $trunks
}

# channel_capacitor TRUNKS TOP BOTTOM OPTIONS: a cap_block (OPTIONS) left of
# the side channel, its top plate tied to the trunk of TOP on TopMetal1 and
# its bottom plate to the trunk of BOTTOM on metal5
#
# Each tie runs straight from a stub of its trunk into the last column of
# plates, so it must land inside a row and clear of the gaps between rows.
# The block stands as near the middle of the two nearest stubs as allows
# that, or as near the height y of OPTIONS where it has one.  A height
# top_y or bottom_y in OPTIONS stands in for the stubs of its trunk, and the
# trunk is drawn on to reach it.  The metal5 tie keeps clear of the via
# stack of the TopMetal1 tie, which it crosses where TOP is the nearer trunk.
# The block's right edge stands a gap left of the channel, or at right in
# OPTIONS, and no tie stands between the heights of avoid {LOW HIGH}, so that
# a block can stand behind another and tie past it.
proc channel_capacitor {trunks top bottom options} {
    variable ::side_channel::gap
    variable ::side_channel::width
    set geometry [cap_block::geometry [dict get $options size] \
        [dict get $options columns] [dict get $options rows]]
    set plate [dict get $geometry plate]
    set pitch [dict get $geometry pitch]
    set height [dict get $geometry height]
    set rows [dict get $options rows]
    set left {}
    dict for {net trunk} $trunks {
        set trunk_left [expr {[lindex $trunk 0] - $width / 2.0}]
        if {$left eq "" || $trunk_left < $left} {
            set left $trunk_left
        }
    }

    # candidate heights of each tie
    lassign [dict get $trunks $top] top_x
    lassign [dict get $trunks $bottom] bottom_x
    set heights [dict create]
    foreach end {top bottom} net [list $top $bottom] {
        if {[dict exists $options ${end}_y]} {
            dict set heights $end [list [dict get $options ${end}_y]]
        } else {
            dict set heights $end [lindex [dict get $trunks $net] 3]
        }
    }
    set space [expr {$::draw::topvia_pad / 2.0 + $width / 2.0 + 0.21}]
    if {[dict exists $options avoid]} {
        set avoid [dict get $options avoid]
        foreach end {top bottom} {
            dict set heights $end [lmap tie_y [dict get $heights $end] {
                if {$tie_y >= [lindex $avoid 0] && $tie_y <= [lindex $avoid 1]} continue
                set tie_y
            }]
        }
    }

    if {[dict exists $options y]} {
        set ideal [dict get $options y]
    } else {
        set best {}
        foreach top_y [dict get $heights top] {
            foreach bottom_y [dict get $heights bottom] {
                set distance [expr {abs($top_y - $bottom_y)}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $top_y $bottom_y]
                }
            }
        }
        set ideal [expr {([lindex $best 1] + [lindex $best 2] - $height) / 2.0}]
    }

    # Each tie at most reach from the centre of its row, which keeps a
    # TopMetal1 tie inside the top plate contact and a metal5 tie clear of
    # the gap to the next plate; the block height is the one nearest the
    # ideal at which both ties land.
    set reach [expr {[dict get $options size] / 2.0 - 1.2}]
    set grid $::draw::grid
    set best {}
    foreach top_y [dict get $heights top] {
        foreach bottom_y [dict get $heights bottom] {
            if {abs($top_y - $bottom_y) < $space} {
                continue
            }
            for {set i 0} {$i < $rows} {incr i} {
                for {set j 0} {$j < $rows} {incr j} {
                    set low [expr {max($top_y - $plate / 2.0 - $i * $pitch - $reach,
                        $bottom_y - $plate / 2.0 - $j * $pitch - $reach)}]
                    set high [expr {min($top_y - $plate / 2.0 - $i * $pitch + $reach,
                        $bottom_y - $plate / 2.0 - $j * $pitch + $reach)}]
                    set low [expr {ceil($low / $grid - 1e-6) * $grid}]
                    set high [expr {floor($high / $grid + 1e-6) * $grid}]
                    if {$low > $high} {
                        continue
                    }
                    set y [snap [expr {min(max($ideal, $low), $high)}]]
                    if {$best eq "" || abs($y - $ideal) < abs([lindex $best 0] - $ideal)} {
                        set best [list $y $top_y $bottom_y]
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error "no place for the capacitor reaches both $top and $bottom"
    }
    lassign $best block_y top_y bottom_y

    set right [expr {$left - $gap}]
    if {[dict exists $options right]} {
        set right [dict get $options right]
    }
    set block [cap_block {*}[dict remove $options top_y bottom_y right avoid] \
        x [expr {$right - [dict get $geometry width]}] y $block_y]
    set column_x [lindex [dict get $block columns] end]
    set half [expr {$width / 2.0}]
    foreach net [list $top $bottom] tie_y [list $top_y $bottom_y] {
        lassign [dict get $trunks $net] trunk_x low high
        if {$tie_y < $low || $tie_y > $high} {
            rect m4 [expr {$trunk_x - $half}] [expr {min($tie_y, $low) - $half}] \
                [expr {$trunk_x + $half}] [expr {max($tie_y, $high) + $half}]
        }
    }
    stack $top_x $top_y 4 6
    wire m6 [dict get $::cap_array::rules top_width] $top_x $top_y $column_x $top_y
    stack $bottom_x $bottom_y 4 5
    wire m5 $width $bottom_x $bottom_y $column_x $bottom_y
    dict set block ties [list $top_y $bottom_y]
    return $block
}

# label_trunks TRUNKS PORTS ?EDGE?: a port label on the trunk of each of
# PORTS, in their order, and a plain label on every other trunk at its lowest
# point.  With EDGE the port trunks run on down to that height, where their
# labels stand, so that the cell above can reach them from below the stack.
# The plain labels name the inner nets for check_ring and check_centroid.
proc label_trunks {trunks ports {edge {}}} {
    variable ::side_channel::width
    foreach net $ports {
        lassign [dict get $trunks $net] trunk_x low
        if {$edge ne ""} {
            wire m4 $width $trunk_x $low $trunk_x $edge
            set low $edge
        }
        port_label $net m4 $trunk_x $low
    }
    dict for {net trunk} $trunks {
        if {$net in $ports} {
            continue
        }
        lassign $trunk trunk_x low
        box values [snap [expr {$trunk_x - 0.1}]]um [snap [expr {$low - 0.1}]]um \
            [snap [expr {$trunk_x + 0.1}]]um [snap [expr {$low + 0.1}]]um
        label $net c m4
    }
    select clear
}

# lead_capacitors TRUNKS BOTTOM: c2 from y to vss beside the channel and cg
# from x to vss behind it, both from BOTTOM up; returns c2
#
# y runs down its trunk to the middle of the lower row of c2, and the ties of
# cg pass above c2, clear of its TopMetal1.
proc lead_capacitors {trunks bottom} {
    set plate [dict get [cap_block::geometry 18 2 2] plate]
    set lag [channel_capacitor $trunks y vss [list size 18 columns 2 rows 2 y $bottom \
        top_y [expr {$bottom + $plate / 2.0}] name c2]]
    lassign [dict get $lag box] lag_left lag_bottom lag_right lag_top
    set clear [expr {[dict get $::cap_array::rules top_width] / 2.0 + [dict get $::cap_array::rules top_space]}]
    channel_capacitor $trunks x vss [list size 23 columns 5 rows 5 y $bottom \
        right [expr {$lag_left - $::side_channel::gap}] \
        avoid [list [expr {$lag_bottom - $clear}] [expr {$lag_top + $clear}]]]
    return $lag
}
