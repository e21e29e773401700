namespace eval cap_array {
    # MIM.c, MIM.b, M5.e, TM1.a, TM1.b, TV1.a and MIM.d
    variable rules {
        plate_enclosure 0.6
        mim_space 0.6
        plate_space 0.24
        top_width 1.64
        top_space 1.64
        cut 0.42
        cut_enclosure 0.36
    }

    # the generator's own inset of the top plate contact
    variable contact_inset 0.2

    # cap_cmim cells made so far, by size
    variable units
    array set units {}
}

# geometry of a unit of the given size: plate, pitch, top contact inset and tap via
proc cap_array::geometry {size} {
    variable rules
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

    # tap vias sit in the plate margin beside the MIM
    set via_x [expr {($size + $plate) / 4.0}]
    return [dict create plate $plate pitch $pitch inset [snap $inset] via_x [snap $via_x] \
        strap $top_width]
}

# a cap_cmim cell of the given size, checked against its geometry
proc cap_array::unit {size} {
    variable units
    if {[info exists units($size)]} {
        return $units($size)
    }
    set geometry [geometry $size]
    set plate [dict get $geometry plate]
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $size l $size wmin $size lmin $size \
        cap_surround [dict get $geometry inset]]
    set parameters [cellname list property $unit parameters]
    if {[dict get $parameters w] != $size || [dict get $parameters l] != $size} {
        error "cap_cmim unit came out [dict get $parameters w] x [dict get $parameters l]"
    }
    lassign [cellname list property $unit FIXED_BBOX] unit_left unit_bottom unit_right unit_top
    set unit_plate [expr {$unit_right - $unit_left}]
    if {abs($unit_plate - $plate) > 0.001} {
        error "cap_cmim unit plate is $unit_plate um, not $plate um"
    }
    set units($size) $unit
    return $unit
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

# cap_array size S base N exit_x X bottom Y
#
# Unit array with a ring of dummies.  The top plates of the units join on
# TopMetal1 and leave through one empty site of the bottom dummy row, where vc
# comes down to metal2 at exit_x.  Base and dummy bottom plates form one metal5
# net (anchored as vss).  The middle row's strap also leaves through an empty
# site of the right dummy column, to the trim groups of trim_array.
proc cap_array {args} {
    set options [dict merge {exit_x 0 bottom 0 net vss} $args]
    foreach key {size base} {
        if {![dict exists $options $key]} {
            error "cap_array needs $key"
        }
    }
    dict with options {}
    set geometry [cap_array::geometry $size]
    dict with geometry {}
    lassign [cap_array::shape $base] columns rows
    if {$rows < 3} {
        error "a $base unit array has too few rows for the trim strap to leave"
    }
    set spares [expr {$columns * $rows - $base}]
    set far [expr {$columns + 1}]
    set roof [expr {$rows + 1}]
    set middle [expr {($rows + 1) / 2}]

    # roles
    set roles [dict create]
    for {set j 0} {$j <= $roof} {incr j} {
        for {set i 0} {$i <= $far} {incr i} {
            if {$i == 0 || $j == 0 || $i == $far || $j == $roof
                    || ($j == $rows && $i > $columns - $spares)} {
                dict set roles $i,$j dummy
            } else {
                dict set roles $i,$j base
            }
        }
    }
    set exit [expr {($columns + 1) / 2}]
    dict set roles $exit,0 exit
    dict set roles $far,$middle exit

    # site centres
    set half [expr {$pitch / 2.0}]
    set left [expr {$exit_x - $half - $exit * $pitch}]
    for {set i 0} {$i <= $far} {incr i} {
        set x($i) [expr {$left + $half + $i * $pitch}]
    }
    for {set j 0} {$j <= $roof} {incr j} {
        set y($j) [expr {$bottom + $half + $j * $pitch}]
    }
    set right [expr {$left + ($columns + 2) * $pitch}]
    set top [expr {$bottom + ($rows + 2) * $pitch}]

    # units
    set unit [cap_array::unit $size]
    set sites {}
    dict for {site role} $roles {
        if {$role ne "exit"} {
            lassign [split $site ,] i j
            lappend sites [list $x($i) $y($j)]
        }
    }
    cap_array::place $unit $plate $sites

    # metal5 bridges between base and dummy plates
    set plates {}
    dict for {site role} $roles {
        if {$role in {base dummy}} {
            lappend plates [split $site ,]
        }
    }
    cap_array::bridge $plates [array get x] [array get y] $pitch $plate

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
    rect m6 [expr {$x(1) - $hstrap}] [expr {$y($middle) - $hstrap}] \
        [expr {$x($far) + $hstrap}] [expr {$y($middle) + $hstrap}]

    # exit of the top plates
    rect m6 [expr {$x($exit) - $hstrap}] [expr {$y(0) - $hstrap}] \
        [expr {$x($exit) + $hstrap}] [expr {$y(1)}]
    stack $x($exit) $y(0) 2 6

    # dummy top plates: a TopMetal1 ring, open at both exits, tied down at its corners
    foreach {i1 j1 i2 j2} [list 0 0 [expr {$exit - 1}] 0  [expr {$exit + 1}] 0 $far 0 \
                               0 $roof $far $roof  0 0 0 $roof \
                               $far 0 $far [expr {$middle - 1}]  $far [expr {$middle + 1}] $far $roof] {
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
            add_anchor $net m5 [expr {$x($i) + $plate / 2.0}] [expr {$y(0) - $plate / 2.0}] \
                [expr {$x($i) + $pitch - $plate / 2.0}] [expr {$y(0) + $plate / 2.0}]
        }
    }

    set dummies 0
    dict for {site role} $roles {
        incr dummies [expr {$role eq "dummy"}]
    }
    set rows_y {}
    for {set j 0} {$j <= $roof} {incr j} {
        lappend rows_y $y($j)
    }
    return [dict create \
        box [list $left $bottom $right $top] \
        vc [list $x($exit) $y(0)] \
        net_label [list [expr {$x(0) + $half}] $y(0)] \
        dummies $dummies roles $roles unit $unit size $size geometry $geometry \
        rows_y $rows_y middle $middle strap_end [expr {$x($far) + $hstrap}] \
        plate_end [expr {$x($far) + $plate / 2.0}]]
}

# one unit centred on each {x y} site
proc cap_array::place {unit plate sites} {
    set hplate [expr {$plate / 2.0}]
    foreach site $sites {
        lassign $site cx cy
        set llx [snap [expr {$cx - $hplate}]]
        set lly [snap [expr {$cy - $hplate}]]
        box values ${llx}um ${lly}um ${llx}um ${lly}um
        getcell $unit
    }
    select clear
}

# metal5 between the plates of neighbouring sites {i j}, corners filled where
# four plates meet, so that the plates form one sheet
proc cap_array::bridge {sites xs ys pitch plate} {
    array set x $xs
    array set y $ys
    set hplate [expr {$plate / 2.0}]
    set member [dict create]
    foreach site $sites {
        dict set member [join $site ,] 1
    }
    foreach site $sites {
        lassign $site i j
        set east [dict exists $member [expr {$i + 1}],$j]
        set north [dict exists $member $i,[expr {$j + 1}]]
        if {$east} {
            rect m5 [expr {$x($i) + $hplate}] [expr {$y($j) - $hplate}] \
                [expr {$x($i) + $pitch - $hplate}] [expr {$y($j) + $hplate}]
        }
        if {$north} {
            rect m5 [expr {$x($i) - $hplate}] [expr {$y($j) + $hplate}] \
                [expr {$x($i) + $hplate}] [expr {$y($j) + $pitch - $hplate}]
        }
        if {$east && $north && [dict exists $member [expr {$i + 1}],[expr {$j + 1}]]} {
            rect m5 [expr {$x($i) + $hplate}] [expr {$y($j) + $hplate}] \
                [expr {$x($i) + $pitch - $hplate}] [expr {$y($j) + $pitch - $hplate}]
        }
    }
}

# trim_array CAPS trims {1 2 4 8} sizes {S ...} taps {{x y} ...} depth D
#
# Trim units right of the array of cap_array (CAPS is what it returned).  Each
# group stands in its own columns straight above its tap point, at most D units
# high, its plates bridged into one metal5 sheet that touches no vss metal.  A
# metal3 tap drops from the sheet's lowest plate to the tap point, clear of the
# array.  The column straps meet the middle row's strap of the array.  Each
# group has its own unit size (the array's by default) on the array's pitch.
proc trim_array {caps args} {
    set options [dict merge [list trims {1 2 4 8} sizes {} taps {} depth 4] $args]
    dict with options {}
    if {[llength $taps] != [llength $trims]} {
        error "trim_array needs one tap point for each of the [llength $trims] trim bits"
    }
    if {$sizes eq ""} {
        set sizes [lrepeat [llength $trims] [dict get $caps size]]
    }
    if {[llength $sizes] != [llength $trims]} {
        error "trim_array needs one unit size for each of the [llength $trims] trim bits"
    }
    set pitch [dict get $caps geometry pitch]
    set strap [dict get $caps geometry strap]
    set rows_y [dict get $caps rows_y]
    set middle_y [lindex $rows_y [dict get $caps middle]]
    set strap_end [dict get $caps strap_end]
    set hstrap [expr {$strap / 2.0}]
    set ys {}
    for {set j 0} {$j < [llength $rows_y]} {incr j} {
        lappend ys $j [lindex $rows_y $j]
    }

    # centre of the column on the left, which a column strap must clear by a pitch
    set previous [expr {[dict get $caps plate_end] - [dict get $caps geometry plate] / 2.0}]
    set last_x 0
    set bit 0
    foreach count $trims size $sizes tap $taps {
        lassign $tap tap_x tap_y
        set geometry [cap_array::geometry $size]
        if {abs([dict get $geometry pitch] - $pitch) > 0.001} {
            error "trim bit $bit units of $size um need a [dict get $geometry pitch] um pitch, not the array's $pitch um"
        }
        set plate [dict get $geometry plate]
        set via_x [dict get $geometry via_x]
        set hplate [expr {$plate / 2.0}]
        set unit [cap_array::unit $size]
        set columns [expr {($count + $depth - 1) / $depth}]
        set rows [expr {($count + $columns - 1) / $columns}]
        if {$rows + 1 >= [llength $rows_y]} {
            error "trim bit $bit is taller than the array"
        }
        if {$tap_x - $previous < $pitch - 0.001} {
            error "trim bit $bit overlaps its left neighbour"
        }

        # units
        set sites {}
        set centres {}
        for {set k 0} {$k < $count} {incr k} {
            set i [expr {$k / $rows}]
            set j [expr {1 + $k % $rows}]
            set x($i) [expr {$tap_x + $i * $pitch}]
            lappend sites [list $i $j]
            lappend centres [list $x($i) [lindex $rows_y $j]]
        }
        cap_array::place $unit $plate $centres
        cap_array::bridge $sites [array get x] $ys $pitch $plate

        # tap below the lowest plate, outside its MIM
        set via_y [expr {[lindex $rows_y 1] - $via_x}]
        stack $tap_x $via_y 3 5
        wire m3 0.4 $tap_x $tap_y $tap_x $via_y

        # column straps, at least up to the middle row
        set high [expr {max([lindex $rows_y $rows], $middle_y)}]
        for {set i 0} {$i < $columns} {incr i} {
            rect m6 [expr {$x($i) - $hstrap}] [expr {[lindex $rows_y 1] - $hstrap}] \
                [expr {$x($i) + $hstrap}] [expr {$high + $hstrap}]
        }
        set previous $x([expr {$columns - 1}])
        set last_x $x([expr {$columns - 1}])
        array unset x
        incr bit
    }
    rect m6 [expr {$strap_end - $hstrap}] [expr {$middle_y - $hstrap}] \
        [expr {$last_x + $hstrap}] [expr {$middle_y + $hstrap}]
}

namespace eval cap_block {}

# plate, pitch, width and height of a cap_block, plates to plates
proc cap_block::geometry {size columns rows} {
    variable ::cap_array::rules
    set plate [expr {$size + 2 * [dict get $rules plate_enclosure]}]
    set space [dict get $rules mim_space]
    set pitch [expr {$plate + $space}]
    return [dict create plate $plate pitch $pitch \
        width [expr {$columns * $pitch - $space}] height [expr {$rows * $pitch - $space}]]
}

# cap_block size S columns C rows R ?x X? ?y Y? ?name cg?
#
# The kit's own cap_cmim array, with the lower left corner of its plates at
# (X, Y).  The generator joins the plates of a column only, so the columns are
# joined on TopMetal1 across the middle row and on metal5 in every gap between
# columns.  Returns the box of the plates, the plate size and pitch, and the
# centres of the columns and rows.
proc cap_block {args} {
    variable ::cap_array::rules
    set options [dict merge {x 0 y 0 name cg} $args]
    foreach key {size columns rows} {
        if {![dict exists $options $key]} {
            error "cap_block needs $key"
        }
    }
    dict with options {}
    set geometry [cap_block::geometry $size $columns $rows]
    dict with geometry {}
    set space [dict get $rules mim_space]

    # the generator centres the array on its own origin
    device $name cap_cmim 0 0 w $size l $size nx $columns ny $rows
    lassign [extent $name] x1 y1 x2 y2
    if {abs($x2 - $x1 - $width) > 0.001} {
        error "cap_cmim array came out [expr {$x2 - $x1}] um wide, not $width um"
    }
    set overhang [expr {($y2 - $y1 - $height) / 2.0}]
    select cell $name
    foreach {direction distance} [list e [expr {$x - $x1}] n [expr {$y - $y1 - $overhang}]] {
        if {$distance == 0} {
            continue
        }
        if {$distance < 0} {
            set direction [dict get {e w n s} $direction]
        }
        move $direction [snap [expr {abs($distance)}]]um
    }
    select clear

    set centres_x {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend centres_x [expr {$x + $plate / 2.0 + $i * $pitch}]
    }
    set centres_y {}
    for {set j 0} {$j < $rows} {incr j} {
        lappend centres_y [expr {$y + $plate / 2.0 + $j * $pitch}]
    }

    # top plates across the middle row, bottom plates in the column gaps
    set half [expr {[dict get $rules top_width] / 2.0}]
    set middle [lindex $centres_y [expr {$rows / 2}]]
    rect m6 [expr {[lindex $centres_x 0] - $half}] [expr {$middle - $half}] \
        [expr {[lindex $centres_x end] + $half}] [expr {$middle + $half}]
    for {set i 1} {$i < $columns} {incr i} {
        set gap_x [expr {$x + $i * $pitch - $space}]
        rect m5 $gap_x $y [expr {$gap_x + $space}] [expr {$y + $height}]
    }
    return [dict create box [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        plate $plate pitch $pitch columns $centres_x rows $centres_y]
}
