namespace eval draw {
    variable grid 0.005
    variable anchors [dict create]

    # drawn via squares; Magic cuts one 0.19 um via (0.42 um TopVia1) out of each
    variable via_size {via1 0.3 via2 0.3 via3 0.3 via4 0.3 via5 0.62}

    # metal pads of a via stack, large enough for the minimum area rules;
    # metal5 grows to enclose TopVia1 where the stack goes on up
    variable pad_size {m1 0.4 m2 0.4 m3 0.4 m4 0.4 m5 0.4 m6 1.64}
    variable topvia_pad 0.82
}

proc snap {value} {
    variable ::draw::grid
    return [format %.3f [expr {round(double($value) / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    if {$left == $right || $bottom == $top} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    if {[tech layers $layer] eq ""} {
        error "no layer $layer"
    }
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire LAYER WIDTH x1 y1 x2 y2 ...: a Manhattan path, square ends
proc wire {layer width args} {
    if {[llength $args] < 4 || [llength $args] % 2} {
        error "wire needs two or more points: $args"
    }
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire segment $x1 $y1 to $x2 $y2 is not Manhattan"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via {type x y} {
    variable ::draw::via_size
    square $type $x $y [dict get $via_size $type]
}

# stack X Y FROM TO: vias from metal FROM up to metal TO (1 to 6, 6 is TopMetal1)
proc stack {x y from to} {
    variable ::draw::pad_size
    variable ::draw::topvia_pad
    for {set level $from} {$level <= $to} {incr level} {
        set size [dict get $pad_size m$level]
        if {$level == 5 && $to == 6} {
            set size $topvia_pad
        }
        square m$level $x $y $size
    }
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# anchors: places where a net can be reached, for procedures that tie to it by name
proc add_anchor {net layer x1 y1 x2 y2} {
    variable ::draw::anchors
    dict lappend anchors $net [list $layer $x1 $y1 $x2 $y2]
}

proc anchors {net} {
    variable ::draw::anchors
    if {![dict exists $anchors $net]} {
        return {}
    }
    return [dict get $anchors $net]
}

proc device {name type x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args
    if {[catch {instance list celldef $name} cell] || $cell eq ""} {
        error "device $name ($type) was not generated"
    }
    set parameters [cellname list property $cell parameters]
    foreach {key value} $args {
        if {[dict get $parameters $key] != $value} {
            error "device $name has $key [dict get $parameters $key], not $value"
        }
    }
    select clear
    return $cell
}

proc extent {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# pin INSTANCE TERMINAL: the label point of D, S or G in the top cell.  findlabel
# leaves the box alone when it finds nothing, so the box starts off the layout.
proc pin {instance terminal} {
    box values -1000um -1000um -1000um -1000um
    findlabel $instance/$terminal
    lassign [box values] x y
    if {$x == -1000 && $y == -1000} {
        error "no terminal $terminal on $instance"
    }
    return [list [snap $x] [snap $y]]
}

# terminal_via INSTANCE TERMINAL: via1 on a terminal, returned as its centre.
# On a narrow device the source and drain contacts sit close above the gate
# contact, so their vias move up until their pads clear the gate's metal1 and
# the gate via's metal2.
proc terminal_via {instance terminal} {
    variable ::draw::via_size
    lassign [pin $instance $terminal] x y
    if {$terminal ne "G"} {
        set pad [dict get $via_size via1]
        set gate_contact 0.16
        set contact_metal 0.26
        set gate_y [lindex [pin $instance G] 1]
        set clearance [expr {max($pad + 0.21, ($pad + $gate_contact) / 2.0 + 0.18)}]
        set lifted [snap [expr {max($y, $gate_y + $clearance)}]]
        if {$lifted > $y} {
            set half [expr {$contact_metal / 2.0}]
            rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $lifted
            set y $lifted
        }
    }
    via via1 $x $y
    return [list $x $y]
}

proc port_label {name layer x y} {
    square $layer $x $y 0.3
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make
    select clear
}
