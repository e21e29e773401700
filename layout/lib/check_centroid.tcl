source [file join [file dirname [file normalize [info script]]] check_ring.tcl]

namespace eval check_centroid {
    variable scratch_cell check_centroid_flat
}

# units of a flat .ext file: {x y gate source_or_drain source_or_drain}
proc check_centroid::read_units {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scale {}
    set units {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^scale (\S+) (\S+) (\S+)$} $line -> r c length]} {
            set scale $length
            continue
        }
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $words keyword kind model x1 y1
        set nets {}
        foreach word [lrange $words 7 end] {
            if {[string index $word 0] eq "\""} {
                lappend nets [string trim $word \"]
            }
        }
        if {$kind ne "msubckt" || [llength $nets] != 4
                || ![string is integer -strict $x1] || ![string is integer -strict $y1]} {
            error "extraction line $number is not a transistor: '[check_ring::shorten $line]'"
        }
        lappend units [list $x1 $y1 {*}[lrange $nets 1 3]]
    }
    if {![string is double -strict $scale] || $scale <= 0} {
        error "the extraction has no length scale"
    }
    if {[llength $units] == 0} {
        error "the extraction holds no transistors"
    }

    # centimicrons per unit to um
    return [list [expr {$scale / 100.0}] $units]
}

# equal steps along a sorted list, within one internal unit
proc check_centroid::step {values what} {
    if {[llength $values] < 2} {
        return 0
    }
    set step [expr {[lindex $values 1] - [lindex $values 0]}]
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {abs(($b - $a) - $step) > 1} {
            error "$what are not evenly spaced"
        }
    }
    return $step
}

proc check_centroid::run {path devices scratch {array {}}} {
    variable scratch_cell
    set cell [file rootname [file tail $path]]
    if {[llength $devices] == 0} {
        error "no device nets given"
    }
    if {[file extension $path] ne ".mag"} {
        error "$path is not a .mag file"
    }

    # Magic reports a damaged file and carries on, so every file of the
    # hierarchy is parsed first.
    lassign [check_ring::read_hierarchy $path] top cells
    if {[dict get $top tech] ne [tech name]} {
        error "layout is for technology '[dict get $top tech]', not [tech name]"
    }
    foreach name [concat $cells $scratch_cell] {
        if {$name in [cellname list allcells]} {
            error "cell $name is already in memory, run check_centroid in a fresh Magic"
        }
    }

    # flat copy, extracted
    load [file rootname $path]
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell"
    }

    # Only the units of one array are kept where a prefix is given.  The
    # others are deleted from the cell in memory, which is never written.
    if {$array ne ""} {
        set kept 0
        foreach instance [cellname list childinst $cell] {
            if {[string match $array* $instance]} {
                incr kept
                continue
            }
            select clear
            select cell $instance
            delete
        }
        select clear
        if {$kept == 0} {
            error "no instance of $cell is named $array*"
        }
    }
    flatten $scratch_cell
    foreach name $cells {
        if {"available" ni [cellname list flags $name]} {
            error "Magic could not read cell $name"
        }
    }
    load $scratch_cell
    extract path $scratch
    extract no all
    extract all
    set ext [file join $scratch $scratch_cell.ext]
    if {![file isfile $ext]} {
        error "Magic wrote no extraction"
    }
    lassign [read_units $ext] um units

    # units by device, dummies by their nets
    set members [dict create]
    set rows [dict create]
    foreach unit $units {
        lassign $unit x y gate first second
        set where "unit at [format %.3f [expr {$x * $um}]] [format %.3f [expr {$y * $um}]] um"
        set owners [lsort -unique [lmap net [list $first $second] {
            if {$net ni $devices} continue
            set net
        }]]
        if {[llength $owners] > 1} {
            error "$where joins [join $owners { and }]"
        }
        if {[llength $owners] == 1} {
            dict lappend members [lindex $owners 0] [list $x $y]
            set role device
        } elseif {$gate eq $first && $gate eq $second} {
            set role dummy
        } else {
            error "$where is on none of $devices and is not a dummy"
        }
        dict lappend rows $y [list $x $role]
    }

    # a dummy at both ends of every row, units evenly spaced
    set pitch_x {}
    dict for {y row} $rows {
        set row [lsort -integer -index 0 $row]
        set label "row at [format %.3f [expr {$y * $um}]] um"
        if {[llength $row] < 3} {
            error "$label has [llength $row] units"
        }
        if {[lindex $row 0 1] ne "dummy"} {
            error "$label has no dummy at its left end"
        }
        if {[lindex $row end 1] ne "dummy"} {
            error "$label has no dummy at its right end"
        }
        set step [step [lmap unit $row {lindex $unit 0}] "units of the $label"]
        if {$pitch_x ne "" && abs($step - $pitch_x) > 1} {
            error "rows differ in unit pitch"
        }
        set pitch_x $step
    }
    set pitch_y [step [lsort -integer [dict keys $rows]] "rows"]

    # centre of the devices' units
    set all {}
    foreach net $devices {
        if {![dict exists $members $net]} {
            error "no unit of $cell is on $net"
        }
        lappend all {*}[dict get $members $net]
    }
    set centre_x [expr {[tcl::mathop::+ {*}[lmap point $all {lindex $point 0}]] / double([llength $all])}]
    set centre_y [expr {[tcl::mathop::+ {*}[lmap point $all {lindex $point 1}]] / double([llength $all])}]

    # centroid of each device against one pitch
    set report {}
    set off {}
    foreach net $devices {
        set points [dict get $members $net]
        set count [llength $points]
        set dx [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double($count) - $centre_x}]
        set dy [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double($count) - $centre_y}]
        set px [expr {$dx / $pitch_x}]
        set py [expr {$pitch_y > 0 ? $dy / $pitch_y : 0.0}]
        lappend report [format "%s: %d unit(s), centroid %+.3f um %+.3f um from the centre (%+.3f %+.3f pitches)" \
            $net $count [expr {$dx * $um}] [expr {$dy * $um}] $px $py]
        if {abs($px) > 1.0 + 1e-9 || abs($py) > 1.0 + 1e-9} {
            lappend off $net
        }
    }
    lappend report [format "pitch %.3f um by %.3f um" [expr {$pitch_x * $um}] [expr {$pitch_y * $um}]]
    if {[llength $off] > 0} {
        throw {CHECK_CENTROID OFF} [list $report "centroid of [join $off {, }] more than one pitch from the centre"]
    }
    return $report
}

proc check_centroid {args} {
    variable ::check_centroid::scratch_cell
    set array {}
    if {[lindex $args 0] eq "-array"} {
        set array [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set args [lassign $args path]
    set cell [file rootname [file tail $path]]
    set scratch [file join [pwd] check_centroid.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set units [units]
    try {
        set report [check_centroid::run $path $args $scratch $array]
    } trap {CHECK_CENTROID OFF} {message} {
        lassign $message report reason
        foreach line $report {
            puts "check_centroid figure: $line"
        }
        return -code error "check_centroid $cell: FAIL $reason"
    } on error {message} {
        return -code error "check_centroid $cell: FAIL [lindex [split $message \n] 0]"
    } finally {
        catch {select clear}
        if {$scratch_cell in [cellname list allcells]} {
            catch {load $cell}
            catch {cellname delete $scratch_cell -noprompt}
        }
        file delete -force $scratch
        units {*}$units
    }
    foreach line $report {
        puts "check_centroid figure: $line"
    }
    return "check_centroid $cell: pass"
}

# arguments from the wrapper, in the environment
proc check_centroid::batch {} {
    magic_check::verdict check_centroid $::env(CHECK_CELL) \
        {check_centroid -array $::env(CHECK_CENTROID_ARRAY) $::env(CHECK_CENTROID_MAG) {*}$::env(CHECK_CENTROID_DEVICES)}
}
