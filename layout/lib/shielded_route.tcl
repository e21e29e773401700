namespace eval shielded_route {
    # Mn.a, Mn.b, Mn.e (space and the width that calls for it) and Vn.b
    variable rules {
        min_width 0.2
        min_space 0.21
        wide_space 0.24
        wide_width 0.39
        via_space 0.22
    }
}

# unit direction of the segment from x1 y1 to x2 y2
proc shielded_route::direction {x1 y1 x2 y2} {
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    return [list [expr {($x2 - $x1) / $length}] [expr {($y2 - $y1) / $length}]]
}

# the path with both ends pulled in by amount
proc shielded_route::trim {points amount} {
    lassign [lrange $points 0 3] x1 y1 x2 y2
    lassign [direction $x1 $y1 $x2 $y2] dx dy
    lset points 0 [expr {$x1 + $amount * $dx}]
    lset points 1 [expr {$y1 + $amount * $dy}]
    lassign [lrange $points end-3 end] x1 y1 x2 y2
    lassign [direction $x1 $y1 $x2 $y2] dx dy
    lset points end-1 [expr {$x2 - $amount * $dx}]
    lset points end [expr {$y2 - $amount * $dy}]
    return $points
}

# the path moved sideways by distance, to the left of its direction when
# distance is positive; at a bend the two offset lines meet
proc shielded_route::offset {points distance} {
    set count [expr {[llength $points] / 2}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        set normals {}
        if {$i > 0} {
            lassign [direction {*}[lrange $points [expr {2 * $i - 2}] [expr {2 * $i + 1}]]] dx dy
            lappend normals [list [expr {-$dy}] $dx]
        }
        if {$i < $count - 1} {
            lassign [direction {*}[lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]]] dx dy
            lappend normals [list [expr {-$dy}] $dx]
        }
        set normals [lsort -unique $normals]
        set nx 0
        set ny 0
        foreach normal $normals {
            lassign $normal ux uy
            set nx [expr {$nx + $ux}]
            set ny [expr {$ny + $uy}]
        }
        lappend result [snap [expr {$x + $distance * $nx}]] [snap [expr {$y + $distance * $ny}]]
    }
    return $result
}

# points along the path no more than pitch apart, every bend among them
proc shielded_route::stations {points pitch} {
    set result [lrange $points 0 1]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        set steps [expr {max(1, int(ceil($length / $pitch - 1e-9)))}]
        for {set k 1} {$k <= $steps} {incr k} {
            lappend result [snap [expr {$x1 + ($x2 - $x1) * $k / double($steps)}]] \
                [snap [expr {$y1 + ($y2 - $y1) * $k / double($steps)}]]
        }
    }
    return $result
}

# shielded_route net N points {x1 y1 x2 y2 ...} layer m3 ground vss
#
# The net runs on layer between two grounded lines of the same layer, under
# a plate of the layer above and over a plate of the layer below.  Lines and
# plates stop opening um short of both ends, so that a via stack can reach the
# net there, and vias tie them together at most pitch um apart.  Returns the
# end points, the shield anchor {layer x1 y1 x2 y2} on the upper plate and
# outer, half the width of the shield.
proc shielded_route {args} {
    variable ::shielded_route::rules
    variable ::draw::via_size
    variable ::draw::pad_size
    set options [dict merge {layer m3 width 0.4 gap 0.3 shield 0.4 pitch 2.0 opening 1.0 \
        ground vss} $args]
    foreach key {net points} {
        if {![dict exists $options $key]} {
            error "shielded_route needs $key"
        }
    }
    dict with options {}
    dict with rules {}

    # layers
    if {![regexp {^m([2-4])$} $layer -> level]} {
        error "shielded_route runs on m2, m3 or m4, not $layer"
    }
    set below m[expr {$level - 1}]
    set above m[expr {$level + 1}]
    set lower_via via[expr {$level - 1}]
    set upper_via via$level

    # rules
    set space [expr {max($width, $shield) > $wide_width ? $wide_space : $min_space}]
    set cut [expr {max([dict get $via_size $lower_via], [dict get $via_size $upper_via])}]
    set pad [dict get $pad_size $layer]
    if {$width < $min_width || $shield < $min_width} {
        error "route width $width or shield width $shield is under $min_width um"
    }
    if {$gap < $space} {
        error "gap $gap um is under the $space um space of lines this wide"
    }
    if {$shield < $cut} {
        error "shield width $shield um does not hold a $cut um via"
    }
    if {$pitch < $cut + $via_space} {
        error "via pitch $pitch um is under [expr {$cut + $via_space}] um"
    }
    if {$opening < $pad / 2.0 + $wide_space} {
        error "opening $opening um leaves no room for a via stack at the ends"
    }

    # path
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "shielded_route needs two or more points: $points"
    }
    set outer [expr {$width / 2.0 + $gap + $shield}]
    set count [expr {[llength $points] / 2}]
    set previous {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {($x1 != $x2 && $y1 != $y2) || ($x1 == $x2 && $y1 == $y2)} {
            error "route segment $x1 $y1 to $x2 $y2 is not Manhattan"
        }
        set heading [shielded_route::direction $x1 $y1 $x2 $y2]
        if {$previous ne "" && [lindex $heading 0] == -[lindex $previous 0]
                && [lindex $heading 1] == -[lindex $previous 1]} {
            error "route turns back at $x1 $y1"
        }
        set previous $heading

        # the inner shield of a bend needs room on every segment
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        set needed [expr {2 * $outer}]
        if {$i == 0 || $i == $count - 2} {
            set needed [expr {$opening + 2 * $outer}]
        }
        if {$count == 2} {
            set needed [expr {2 * $opening + 2 * $outer}]
        }
        if {$length < $needed} {
            error "route segment $x1 $y1 to $x2 $y2 is shorter than $needed um"
        }
    }

    # plates
    set plate_path [shielded_route::trim $points [expr {$opening + $outer}]]
    wire $below [expr {2 * $outer}] {*}$plate_path
    wire $above [expr {2 * $outer}] {*}$plate_path

    # shields and net
    set line_path [shielded_route::trim $points [expr {$opening + $shield / 2.0}]]
    set middle [expr {$outer - $shield / 2.0}]
    set sides [list [shielded_route::offset $line_path $middle] \
        [shielded_route::offset $line_path -$middle]]
    foreach side $sides {
        wire $layer $shield {*}$side
    }
    wire $layer $width {*}$points

    # ties
    foreach side $sides {
        foreach {x y} [shielded_route::stations $side $pitch] {
            via $lower_via $x $y
            via $upper_via $x $y
        }
    }

    # anchors
    lassign [lrange $plate_path 0 1] x y
    set anchor [list $above [expr {$x - $outer}] [expr {$y - $outer}] \
        [expr {$x + $outer}] [expr {$y + $outer}]]
    add_anchor $ground {*}$anchor
    set ends [list [lrange $points 0 1] [lrange $points end-1 end]]
    set half [expr {$width / 2.0}]
    foreach end $ends {
        lassign $end x y
        add_anchor $net $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    return [dict create ends $ends anchor $anchor outer $outer]
}
