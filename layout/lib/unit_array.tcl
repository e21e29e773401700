namespace eval unit_array {
    # M2.a, M3.a, M3.b and M4.a with room for a 0.19 um via and its enclosure
    # (V2.c1, V3.c1); the unit space clears Act.b and NW.b between units
    variable rules {
        riser_width 0.3
        track_width 0.4
        track_pitch 0.8
        bus_width 0.4
        bus_pitch 0.8
        unit_space 0.6
        clearance 0.6
    }

    # metal1 of the generators' contacts: the strip over a source or drain
    # contact and the pad over the gate contact
    variable strip_half 0.13
    variable gate_pad_half 0.08
}

# unit_array::pattern UNITS ROWS
#
# Device index of every site, row by row from the bottom.  Sites are handed
# out in point-symmetric pairs, nearest the centre first, so that each device
# with an even count has its centroid on the centre.  An odd device takes the
# centre site, or shares the nearest pair with another odd device, one unit
# each side.
proc unit_array::pattern {units rows} {
    set total 0
    foreach count $units {
        if {![string is integer -strict $count] || $count < 1} {
            error "unit count '$count' is not a positive integer"
        }
        incr total $count
    }
    if {![string is integer -strict $rows] || $rows < 1 || $total % $rows} {
        error "$total units do not fill $rows rows"
    }
    set columns [expr {$total / $rows}]

    # symmetric pairs by distance from the centre, ties in site order
    set pairs {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set site [expr {$j * $columns + $i}]
            set mirror [expr {($rows - 1 - $j) * $columns + $columns - 1 - $i}]
            if {$mirror < $site} {
                continue
            }
            set dx [expr {$i - ($columns - 1) / 2.0}]
            set dy [expr {$j - ($rows - 1) / 2.0}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $site $mirror]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set left $units
    set odd {}
    for {set k 0} {$k < [llength $units]} {incr k} {
        if {[lindex $units $k] % 2} {
            lappend odd [list $k [lindex $units $k]]
        }
    }
    set odd [lsort -integer -index 1 $odd]

    # lone units
    set owner [dict create]
    if {[llength $pairs] > 0 && [lindex $pairs 0 1] == [lindex $pairs 0 2]} {
        set site [lindex $pairs 0 1]
        set pairs [lrange $pairs 1 end]
        set k [lindex $odd 0 0]
        set odd [lrange $odd 1 end]
        dict set owner $site $k
        lset left $k [expr {[lindex $left $k] - 1}]
    }
    foreach {first second} $odd {
        lassign [lindex $pairs 0] distance site mirror
        set pairs [lrange $pairs 1 end]
        foreach k [list [lindex $first 0] [lindex $second 0]] place [list $site $mirror] {
            dict set owner $place $k
            lset left $k [expr {[lindex $left $k] - 1}]
        }
    }

    # the rest in pairs, each to the device with the largest share still unplaced
    foreach pair $pairs {
        lassign $pair distance site mirror
        set best -1
        for {set k 0} {$k < [llength $units]} {incr k} {
            if {[lindex $left $k] < 2} {
                continue
            }
            set share [expr {double([lindex $left $k]) / [lindex $units $k]}]
            if {$best < 0 || $share > $best_share
                    || ($share == $best_share && [lindex $units $k] > [lindex $units $best])} {
                set best $k
                set best_share $share
            }
        }
        foreach place [list $site $mirror] {
            dict set owner $place $best
        }
        lset left $best [expr {[lindex $left $best] - 2}]
    }

    set pattern {}
    for {set j 0} {$j < $rows} {incr j} {
        set row {}
        for {set i 0} {$i < $columns} {incr i} {
            lappend row [dict get $owner [expr {$j * $columns + $i}]]
        }
        lappend pattern $row
    }
    return $pattern
}

# unit_array DEVICE W L PATTERN GATES DRAINS SOURCE X Y PREFIX ?DUMMY?
#
# Rows of equal single-finger units with a dummy at both ends of every row.
# PATTERN gives the device index of each unit, or -1 for a dummy, and
# GATES and DRAINS a net for each device.  Gates go down on metal2 risers to
# metal3 tracks below their row, drains and sources up to metal3 tracks
# above it, every riser of a row the same length.  Each net also has a
# metal4 bus at one side of the array, alternately left and right, joining
# its tracks of all rows.  SOURCE is one net for every device or a list with
# a net for each.  Dummies have gate, source and drain on DUMMY, by default
# the first source net.  A DUMMY on no source or drain gets a track of its
# own, the highest above every row, and its bus comes next after those of
# the gates, which leaves the first source's bus on the side of the first
# gate's where the array has one gate net.
proc unit_array {device w l pattern gates drains source x y prefix {dummy {}}} {
    variable ::unit_array::rules
    variable ::unit_array::strip_half
    variable ::unit_array::gate_pad_half
    dict with rules {}

    if {[llength $source] == 1} {
        set sources [lrepeat [llength $drains] $source]
    } elseif {[llength $source] == [llength $drains]} {
        set sources $source
    } else {
        error "[llength $source] source nets for [llength $drains] devices"
    }
    if {$dummy eq ""} {
        set dummy [lindex $sources 0]
    }

    # a gate net may also be a drain net (a diode), and then has a track
    # below and above every row and one bus joining both
    set below [lmap net $gates {if {[incr seen_gate($net)] > 1} continue; set net}]
    set source_nets [lmap net $sources {if {[incr seen_source($net)] > 1} continue; set net}]
    set above [concat $source_nets [lmap net $drains {if {[incr seen_drain($net)] > 1} continue; set net}]]
    foreach net $source_nets {
        if {$net in $below} {
            error "source net $net is also a gate net"
        }
    }
    if {[llength [lsort -unique $above]] != [llength $above]} {
        error "a source net is also a drain net: $above"
    }
    if {$dummy in $below} {
        error "dummy net $dummy is also a gate net"
    }
    set nets [concat $below $above]
    if {$dummy ni $above} {
        set nets [concat $below [list $dummy] $above]
        lappend above $dummy
    }
    set nets [lmap net $nets {if {[incr seen_net($net)] > 1} continue; set net}]
    set columns [llength [lindex $pattern 0]]
    foreach row $pattern {
        if {[llength $row] != $columns} {
            error "rows of the pattern differ in length"
        }
        foreach k $row {
            if {$k < -1 || $k >= [llength $drains]} {
                error "pattern names device $k, which has no drain net"
            }
        }
    }

    set plain {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
    set instances {}
    set dummies {}
    set row_tracks {}
    set bottom $y
    set rows_y {}
    for {set row 0} {$row < [llength $pattern]} {incr row} {
        set sites [concat -1 [lindex $pattern $row] -1]

        # gate tracks
        set tracks_y {}
        set gate_tracks [dict create]
        set track_y [expr {$bottom + $track_width / 2.0}]
        foreach net $below {
            lappend tracks_y $net $track_y
            dict set gate_tracks $net $track_y
            set track_y [expr {$track_y + $track_pitch}]
        }
        set lowest [expr {$bottom + $track_width / 2.0}]
        set device_y [expr {$track_y - $track_pitch + $track_width / 2.0 + $clearance}]

        # units
        set unit_x $x
        for {set column 0} {$column < [llength $sites]} {incr column} {
            set name $prefix${row}_$column
            device $name $device $unit_x $device_y w $w l $l {*}$plain
            lappend instances $name
            if {$column == 0} {
                lassign [extent $name] left device_bottom right device_top
                set pitch [expr {$right - $left + $unit_space}]
            }
            set unit_x [expr {$x + ($column + 1) * $pitch}]
        }
        set device_top [lindex [extent ${prefix}${row}_0] 3]
        lappend rows_y [lindex [pin ${prefix}${row}_0 G] 1]

        # drain and source tracks
        set terminal_tracks [dict create]
        set track_y [expr {$device_top + $clearance + $track_width / 2.0}]
        foreach net $above {
            lappend tracks_y $net $track_y
            dict set terminal_tracks $net $track_y
            set track_y [expr {$track_y + $track_pitch}]
        }
        set highest [expr {$track_y - $track_pitch}]

        # risers
        for {set column 0} {$column < [llength $sites]} {incr column} {
            set name $prefix${row}_$column
            set k [lindex $sites $column]
            if {$k < 0} {
                lappend dummies $name
                lassign [pin $name G] gx gy
                lassign [pin $name S] sx sy
                rect m1 $gx [expr {$gy - $gate_pad_half}] [expr {$sx + $strip_half}] [expr {$gy + $gate_pad_half}]
                rect m1 [expr {$sx - $strip_half}] [expr {$gy - $gate_pad_half}] [expr {$sx + $strip_half}] $sy
                set terminals [list D $dummy S $dummy]
            } else {
                set terminals [list G [lindex $gates $k] D [lindex $drains $k] S [lindex $sources $k]]
            }
            foreach {terminal net} $terminals {
                lassign [terminal_via $name $terminal] px py
                if {$terminal eq "G"} {
                    set end [expr {$lowest - $riser_width / 2.0}]
                    set track_y [dict get $gate_tracks $net]
                } else {
                    set end [expr {$highest + $riser_width / 2.0}]
                    set track_y [dict get $terminal_tracks $net]
                }
                wire m2 $riser_width $px $py $px $end
                via via2 $px $track_y
            }
        }
        lappend row_tracks $tracks_y
        set bottom [expr {$highest + $track_width / 2.0 + $clearance}]
    }
    set top [expr {$bottom - $clearance + $bus_pitch}]
    set right_unit [expr {$x + ([llength $sites] - 1) * $pitch + $right - $left}]

    # buses, alternately left and right
    set buses [dict create]
    set left_x [expr {$x - $clearance - $bus_width / 2.0}]
    set right_x [expr {$right_unit + $clearance + $bus_width / 2.0}]
    set side 0
    foreach net $nets {
        if {$side == 0} {
            dict set buses $net $left_x
            set left_x [expr {$left_x - $bus_pitch}]
        } else {
            dict set buses $net $right_x
            set right_x [expr {$right_x + $bus_pitch}]
        }
        set side [expr {1 - $side}]
    }
    set track_left [expr {$left_x + $bus_pitch - $bus_width / 2.0}]
    set track_right [expr {$right_x - $bus_pitch + $bus_width / 2.0}]

    # tracks and their buses
    set ends [dict create]
    foreach tracks_y $row_tracks {
        foreach {net track_y} $tracks_y {
            rect m3 $track_left [expr {$track_y - $track_width / 2.0}] \
                $track_right [expr {$track_y + $track_width / 2.0}]
            via via3 [dict get $buses $net] $track_y
            dict lappend ends $net $track_y
        }
    }
    set points [dict create]
    dict for {net bus_x} $buses {
        set low [tcl::mathfunc::min {*}[dict get $ends $net]]
        set high [tcl::mathfunc::max {*}[dict get $ends $net]]
        set end [expr {$high + $track_width / 2.0 + $bus_pitch}]
        rect m4 [expr {$bus_x - $bus_width / 2.0}] [expr {$low - $track_width / 2.0}] \
            [expr {$bus_x + $bus_width / 2.0}] $end
        dict set points $net [list $bus_x $low $end]
    }

    return [dict create \
        box [list $track_left $y $track_right $top] \
        instances $instances dummies $dummies buses $points \
        pitch [list $pitch [expr {[llength $pattern] > 1 ? [lindex $rows_y 1] - [lindex $rows_y 0] : 0}]]]
}

# enclose_array ARRAY NET ?TYPE?: guard ring around an array of unit_array,
# tied to NET through its bus where it has one and through a metal1 tab below
# the ring otherwise; returns the ring's outer box and NET's label point
proc enclose_array {array net {type p}} {
    variable ::unit_array::rules
    variable ::guard_ring::width
    set margin [dict get $rules clearance]
    set bus_width [dict get $rules bus_width]
    lassign [dict get $array box] left bottom right top
    set inner [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]
    set ring_bottom [expr {[lindex $inner 1] - $width}]

    if {[dict exists $array buses $net]} {
        # the tab is wider than the bus, so that the ring's overlap test
        # is not left to rounding
        lassign [dict get $array buses $net] bus_x low
        set half [expr {$bus_width / 2.0 + 0.05}]
        rect m4 [expr {$bus_x - $half}] $ring_bottom [expr {$bus_x + $half}] $low
        add_anchor $net m4 [expr {$bus_x - $half}] $ring_bottom [expr {$bus_x + $half}] $low
        set point [list m4 $bus_x [expr {($ring_bottom + $low) / 2.0}]]
    } else {
        set tab_x [expr {($left + $right) / 2.0}]
        rect m1 [expr {$tab_x - 0.3}] [expr {$ring_bottom - 0.6}] [expr {$tab_x + 0.3}] [lindex $inner 1]
        add_anchor $net m1 [expr {$tab_x - 0.3}] $ring_bottom [expr {$tab_x + 0.3}] [lindex $inner 1]
        set point [list m1 $tab_x [expr {$ring_bottom - 0.3}]]
    }
    set outer [guard_ring $net {*}$inner $type]
    return [list $outer $point]
}

# label_buses ARRAY: a port at the top end of every bus, clear of its vias
proc label_buses {array} {
    dict for {net bus} [dict get $array buses] {
        lassign $bus bus_x low end
        port_label $net m4 $bus_x [expr {$end - 0.2}]
    }
}
