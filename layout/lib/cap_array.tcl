namespace eval cap_array {
    variable size 1.5

    # MIM.c, MIM.b, M5.e, TM1.a, TM1.b, TV1.a, MIM.d and M4.b
    variable rules {
        plate_enclosure 0.6
        mim_space 0.6
        plate_space 0.24
        top_width 1.64
        top_space 1.64
        cut 0.42
        cut_enclosure 0.36
        track_space 0.21
    }

    # drawn trim tracks, and the generator's own inset of the top plate contact
    variable track_width 0.3
    variable contact_inset 0.2
}

# geometry of a unit of the given size: plate, pitch, trim via and tracks
proc cap_array::geometry {size tracks} {
    variable rules
    variable track_width
    variable contact_inset
    dict with rules {}

    # pitch on a 10 nm grid, so that the site centres stay on the drawing grid
    set plate [expr {$size + 2 * $plate_enclosure}]
    set pitch [expr {max($plate + $plate_space, $size + $mim_space, $top_width + $top_space)}]
    set pitch [expr {ceil(round($pitch * 1000) / 10.0) / 100.0}]

    # Magic cuts TopVia1 only where the MIM contact is 1.14 um wide (TV1.a plus
    # twice MIM.d), and the generator insets the contact 0.2 um into the MIM, so
    # a unit under 1.54 um gets no cut and fails MIM.h.  The inset is narrowed
    # until one cut fits.
    set inset [expr {min($contact_inset, ($size - $cut - 2 * $cut_enclosure) / 2.0)}]
    if {$inset < 0} {
        error "a $size um unit has no room for a top plate contact"
    }

    # trim vias sit in the plate margin beside the MIM, the tracks spread over the plate
    set via [dict get $::draw::via_size via4]
    set via_x [expr {($size + $plate) / 4.0}]
    set reach [expr {$plate / 2.0 - $via}]
    set offsets {}
    for {set k 0} {$k < $tracks} {incr k} {
        lappend offsets [snap [expr {$tracks == 1 ? 0 : -$reach + 2 * $reach * $k / ($tracks - 1)}]]
    }
    if {$tracks > 1 && 2 * $reach / ($tracks - 1) - $track_width < $track_space} {
        error "$tracks trim tracks do not fit under a $size um unit"
    }
    return [dict create plate $plate pitch $pitch inset [snap $inset] via_x [snap $via_x] \
        offsets $offsets track $track_width strap $top_width]
}

# interior columns and rows for count units: least waste, then most square
proc cap_array::shape {count} {
    set best {}
    for {set rows 2} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        if {$columns < $rows} {
            break
        }
        if {$columns > 2 * $rows} {
            continue
        }
        set key [list [expr {$columns * $rows - $count}] [expr {$columns - $rows}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 2 0]
                || ([lindex $key 0] == [lindex $best 2 0] && [lindex $key 1] < [lindex $best 2 1])} {
            set best [list $columns $rows $key]
        }
    }
    if {$best eq ""} {
        error "no array shape for $count units"
    }
    return [lrange $best 0 1]
}

# every base and dummy plate reaches the dummy ring through plate-to-plate bridges
proc cap_array::connected {roles columns rows} {
    set seen [dict create 0,0 1]
    set queue {{0 0}}
    while {[llength $queue]} {
        set queue [lassign $queue site]
        lassign $site i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $roles $next] && [dict get $roles $next] in {base dummy}
                    && ![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
            }
        }
    }
    dict for {site role} $roles {
        if {$role in {base dummy} && ![dict exists $seen $site]} {
            return 0
        }
    }
    return 1
}

proc cap_array::distance {site others} {
    lassign $site i j
    set nearest 1e9
    foreach other $others {
        lassign $other k l
        set nearest [expr {min($nearest, hypot($i - $k, $j - $l))}]
    }
    return $nearest
}

# trim units: an odd unit at the centre, the rest in centrosymmetric pairs,
# each pair as far as possible from the trim units already placed
proc cap_array::assign {roles columns rows trims} {
    set centre [list [expr {($columns + 1) / 2.0}] [expr {($rows + 1) / 2.0}]]
    set placed {}
    set bit 0
    foreach count $trims {
        set left $count
        if {$left % 2} {
            set best {}
            dict for {site role} $roles {
                lassign [split $site ,] i j
                if {$role ne "base"} {
                    continue
                }
                set score [distance [list $i $j] [list $centre]]
                set trial [dict replace $roles $site t$bit]
                if {($best eq "" || $score < [lindex $best 1]) && [connected $trial $columns $rows]} {
                    set best [list $site $score]
                }
            }
            if {$best eq ""} {
                error "no site for the odd unit of trim bit $bit"
            }
            dict set roles [lindex $best 0] t$bit
            lappend placed [split [lindex $best 0] ,]
            incr left -1
        }
        while {$left > 0} {
            set best {}
            dict for {site role} $roles {
                lassign [split $site ,] i j
                set mirror [expr {$columns + 1 - $i}],[expr {$rows + 1 - $j}]
                if {$role ne "base" || $mirror eq $site || [dict get $roles $mirror] ne "base"} {
                    continue
                }
                set pair [list [list $i $j] [split $mirror ,]]
                set score [expr {min([distance [lindex $pair 0] [concat $placed [lrange $pair 1 1]]],
                                     [distance [lindex $pair 1] $placed])}]
                if {$placed eq ""} {
                    set score [distance [lindex $pair 0] [list $centre]]
                }
                set trial [dict replace $roles $site t$bit $mirror t$bit]
                if {($best eq "" || $score > [lindex $best 2]) && [connected $trial $columns $rows]} {
                    set best [list $site $mirror $score]
                }
            }
            if {$best eq ""} {
                error "no site pair for trim bit $bit"
            }
            lassign $best site mirror
            dict set roles $site t$bit
            dict set roles $mirror t$bit
            lappend placed [split $site ,] [split $mirror ,]
            incr left -2
        }
        incr bit
    }
    return $roles
}

# cap_array size S base N trims {1 2 4 8} taps {{x y} ...} exit_x X bottom Y
#
# Unit array with a ring of dummies.  The top plates of the active units join on
# TopMetal1 and leave through one empty site of the bottom dummy row, where vc
# comes down to metal2 at exit_x.  Base and dummy bottom plates form one metal5
# net (anchored as vss).  Each trim group's plates join on metal4 tracks under
# its rows, which meet a metal3 tap running down to that group's tap point.
proc cap_array {args} {
    variable ::cap_array::size

    set options [dict merge [list size $size base 41 trims {1 2 4 8} taps {} exit_x 0 bottom 0 net vss] $args]
    dict with options {}
    set geometry [cap_array::geometry $size [llength $trims]]
    dict with geometry {}
    if {[llength $taps] != [llength $trims]} {
        error "cap_array needs one tap point for each of the [llength $trims] trim bits"
    }
    set count [expr {$base + [tcl::mathop::+ {*}$trims]}]
    lassign [cap_array::shape $count] columns rows
    set spares [expr {$columns * $rows - $count}]

    # roles
    set roles [dict create]
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $columns + 1} {incr i} {
            if {$i == 0 || $j == 0 || $i == $columns + 1 || $j == $rows + 1
                    || ($j == $rows && $i > $columns - $spares)} {
                dict set roles $i,$j dummy
            } else {
                dict set roles $i,$j base
            }
        }
    }
    set exit [expr {($columns + 1) / 2}]
    dict set roles $exit,0 exit
    set roles [cap_array::assign $roles $columns $rows $trims]

    # site centres
    set half [expr {$pitch / 2.0}]
    set left [expr {$exit_x - $half - $exit * $pitch}]
    for {set i 0} {$i <= $columns + 1} {incr i} {
        set x($i) [expr {$left + $half + $i * $pitch}]
    }
    for {set j 0} {$j <= $rows + 1} {incr j} {
        set y($j) [expr {$bottom + $half + $j * $pitch}]
    }
    set right [expr {$left + ($columns + 2) * $pitch}]
    set top [expr {$bottom + ($rows + 2) * $pitch}]

    # units
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $size l $size wmin $size lmin $size \
        cap_surround $inset]
    set parameters [cellname list property $unit parameters]
    if {[dict get $parameters w] != $size || [dict get $parameters l] != $size} {
        error "cap_cmim unit came out [dict get $parameters w] x [dict get $parameters l]"
    }
    lassign [cellname list property $unit FIXED_BBOX] unit_left unit_bottom unit_right unit_top
    set unit_plate [expr {$unit_right - $unit_left}]
    if {abs($unit_plate - $plate) > 0.001} {
        error "cap_cmim unit plate is $unit_plate um, not $plate um"
    }
    set hplate [expr {$plate / 2.0}]
    dict for {site role} $roles {
        if {$role eq "exit"} {
            continue
        }
        lassign [split $site ,] i j
        box values [snap [expr {$x($i) - $hplate}]]um [snap [expr {$y($j) - $hplate}]]um \
            [snap [expr {$x($i) - $hplate}]]um [snap [expr {$y($j) - $hplate}]]um
        getcell $unit
    }
    select clear

    # metal5 bridges between base and dummy plates
    set vss {base dummy}
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $columns + 1} {incr i} {
            set here [expr {[dict get $roles $i,$j] in $vss}]
            set east [expr {$i <= $columns && [dict get $roles [expr {$i + 1}],$j] in $vss}]
            set north [expr {$j <= $rows && [dict get $roles $i,[expr {$j + 1}]] in $vss}]
            if {$here && $east} {
                rect m5 [expr {$x($i) + $hplate}] [expr {$y($j) - $hplate}] \
                    [expr {$x($i) + $pitch - $hplate}] [expr {$y($j) + $hplate}]
            }
            if {$here && $north} {
                rect m5 [expr {$x($i) - $hplate}] [expr {$y($j) + $hplate}] \
                    [expr {$x($i) + $hplate}] [expr {$y($j) + $pitch - $hplate}]
            }
            if {$here && $east && $north
                    && [dict get $roles [expr {$i + 1}],[expr {$j + 1}]] in $vss} {
                rect m5 [expr {$x($i) + $hplate}] [expr {$y($j) + $hplate}] \
                    [expr {$x($i) + $pitch - $hplate}] [expr {$y($j) + $pitch - $hplate}]
            }
        }
    }

    # bottom plates of the trim groups, down to the tap points
    for {set bit 0} {$bit < [llength $trims]} {incr bit} {
        lassign [lindex $taps $bit] bus tap_y
        set offset [lindex $offsets $bit]
        set high $tap_y
        for {set j 1} {$j <= $rows} {incr j} {
            set plates {}
            for {set i 1} {$i <= $columns} {incr i} {
                if {[dict get $roles $i,$j] eq "t$bit"} {
                    via via4 [expr {$x($i) + $via_x}] [expr {$y($j) + $offset}]
                    lappend plates [expr {$x($i) + $via_x}]
                }
            }
            if {$plates ne ""} {
                set track_y [expr {$y($j) + $offset}]
                set start [tcl::mathfunc::min $bus {*}$plates]
                set end [expr {max($start + $track, $bus, [tcl::mathfunc::max {*}$plates])}]
                wire m4 $track $start $track_y $end $track_y
                via via3 $bus $track_y
                set high [expr {max($high, $track_y)}]
            }
        }
        wire m3 0.4 $bus $tap_y $bus $high
    }

    # top plates: one strap per interior column, joined along the middle row
    set hstrap [expr {$strap / 2.0}]
    for {set i 1} {$i <= $columns} {incr i} {
        set last $rows
        if {[dict get $roles $i,$rows] eq "dummy"} {
            set last [expr {$rows - 1}]
        }
        rect m6 [expr {$x($i) - $hstrap}] [expr {$y(1) - $hstrap}] \
            [expr {$x($i) + $hstrap}] [expr {$y($last) + $hstrap}]
    }
    set middle [expr {($rows + 1) / 2}]
    rect m6 [expr {$x(1) - $hstrap}] [expr {$y($middle) - $hstrap}] \
        [expr {$x($columns) + $hstrap}] [expr {$y($middle) + $hstrap}]

    # exit of the top plates
    rect m6 [expr {$x($exit) - $hstrap}] [expr {$y(0) - $hstrap}] \
        [expr {$x($exit) + $hstrap}] [expr {$y(1)}]
    stack $x($exit) $y(0) 2 6

    # dummy top plates: a TopMetal1 ring, open at the exit, tied down at its corners
    set far [expr {$columns + 1}]
    set roof [expr {$rows + 1}]
    foreach {i1 j1 i2 j2} [list 0 0 [expr {$exit - 1}] 0  [expr {$exit + 1}] 0 $far 0 \
                               0 $roof $far $roof  0 0 0 $roof  $far 0 $far $roof] {
        rect m6 [expr {$x($i1) - $hstrap}] [expr {$y($j1) - $hstrap}] \
            [expr {$x($i2) + $hstrap}] [expr {$y($j2) + $hstrap}]
    }
    for {set i [expr {$columns - $spares + 1}]} {$i <= $columns} {incr i} {
        rect m6 [expr {$x($i) - $hstrap}] [expr {$y($rows) - $hstrap}] \
            [expr {$x($i) + $hstrap}] [expr {$y($roof)}]
    }
    foreach {i j direction} [list 0 0 1 $far 0 1 0 $roof -1 $far $roof -1] {
        via via5 $x($i) [expr {$y($j) + $direction * $half}]
    }

    # vss anchors: the bridges of the bottom dummy row
    for {set i 0} {$i <= $columns} {incr i} {
        if {[dict get $roles $i,0] eq "dummy" && [dict get $roles [expr {$i + 1}],0] eq "dummy"} {
            add_anchor $net m5 [expr {$x($i) + $hplate}] [expr {$y(0) - $hplate}] \
                [expr {$x($i) + $pitch - $hplate}] [expr {$y(0) + $hplate}]
        }
    }

    set dummies 0
    dict for {site role} $roles {
        incr dummies [expr {$role eq "dummy"}]
    }
    return [dict create \
        box [list $left $bottom $right $top] \
        vc [list $x($exit) $y(0)] \
        net_label [list [expr {$x(0) + $half}] $y(0)] \
        dummies $dummies roles $roles]
}
