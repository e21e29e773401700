namespace eval guard_ring {
    variable width 0.46
    variable contact 0.16

    # NW.e1, for an n+ tie inside ThickGateOx
    variable well_enclosure 0.62
}

# guard_ring NET x1 y1 x2 y2 ?TYPE?: p+ substrate ring (TYPE p) or n+ well
# ring in an n-well over the whole box (TYPE n) just outside the box, tied by
# via stacks to every anchor of NET that crosses its metal1
proc guard_ring {net x1 y1 x2 y2 {type p}} {
    variable ::guard_ring::width
    variable ::guard_ring::contact
    variable ::guard_ring::well_enclosure

    switch -- $type {
        p {
            set diffusion hvpsd
            set cut hvpsc
        }
        n {
            set diffusion hvnsd
            set cut hvnsc
            set margin [expr {$width + $well_enclosure}]
            rect nwell [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        default {
            error "guard ring type '$type' is neither p nor n"
        }
    }

    set sides [list \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        [list [expr {$x1 - $width}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $width}] $y2]]

    # diffusion and metal1
    foreach side $sides {
        rect $diffusion {*}$side
        rect m1 {*}$side
    }

    # contact strip down the middle of every side
    set inset [expr {($width - $contact) / 2.0}]
    foreach side $sides {
        lassign $side left bottom right top
        if {$right - $left < $top - $bottom} {
            rect $cut [expr {$left + $inset}] [expr {$bottom - $inset}] \
                [expr {$right - $inset}] [expr {$top + $inset}]
        } else {
            rect $cut [expr {$left + $inset}] [expr {$bottom + $inset}] \
                [expr {$right - $inset}] [expr {$top - $inset}]
        }
    }

    # ties
    set ties 0
    foreach anchor [anchors $net] {
        lassign $anchor layer left bottom right top
        set level [string range $layer 1 end]
        foreach side $sides {
            lassign $side sleft sbottom sright stop
            set ileft [expr {max($left, $sleft)}]
            set iright [expr {min($right, $sright)}]
            set ibottom [expr {max($bottom, $sbottom)}]
            set itop [expr {min($top, $stop)}]
            if {$iright - $ileft >= 0.4 && $itop - $ibottom >= 0.4} {
                stack [expr {($ileft + $iright) / 2.0}] [expr {($ibottom + $itop) / 2.0}] 1 $level
                incr ties
            }
        }
    }
    if {$ties == 0} {
        error "guard ring around $x1 $y1 $x2 $y2 meets no anchor of $net"
    }
    return [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
}
