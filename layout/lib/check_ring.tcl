source [file join [file dirname [file normalize [info script]]] magic_check.tcl]

namespace eval check_ring {
    variable ring_types
    set ring_types(p) {psd psc hvpsd hvpsc ptap ptapc hvptap hvptapc}
    set ring_types(n) {nsd nsc hvnsd hvnsc ntap ntapc hvntap hvntapc}

    # Well and substrate layers are erased from the scratch copy before the
    # net is traced, so a ring counts as tied only through contacts and metal.
    variable well_types {nwell pwell dnwell digisub pbase nbase}

    variable scratch_cell check_ring_flat
    variable mask_cell check_ring_mask
}

proc check_ring::shorten {text} {
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return $text
}

# strict reader for the files Magic writes
proc check_ring::read_mag {path} {
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    # parser state
    set int {-?[0-9]+}
    set header 1
    set ended 0
    set after_use 0
    set section {}
    set tech {}
    set scale {1 1}
    set uses {}
    set labels {}
    set paint [dict create]
    set number 0

    foreach line [split $text \n] {
        incr number
        set bad 0
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$path is not a Magic layout (line 1 is '[shorten $line]')"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            error "$path line $number: text after the end line"
        }

        if {[regexp {^tech (\S+)$} $line -> name] && $header} {
            set tech $name
        } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> n d] && $header} {
            if {$n == 0 || $d == 0} {
                set bad 1
            }
            set scale [list $n $d]
        } elseif {[regexp "^timestamp $int\$" $line]} {
            set bad [expr {!$header && !$after_use}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set header 0
            set after_use 0
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
        } elseif {[regexp "^rect ($int) ($int) ($int) ($int)\$" $line -> x1 y1 x2 y2]} {
            if {$section in {{} labels properties elements} || $after_use
                    || $x1 > $x2 || $y1 > $y2} {
                set bad 1
            } else {
                dict lappend paint $section [list $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp "^tri $int $int $int $int \\S+\$" $line]} {
            if {$section in {{} labels properties elements} || $after_use} {
                set bad 1
            } else {
                dict lappend paint $section tri
            }
        } elseif {[regexp {^use (\S+)(?: +\*?(\S+))?(?: +(\S+))?$} $line -> cell id where]} {
            set header 0
            set after_use 1
            lappend uses [list $cell $where]
        } elseif {[regexp "^array( $int){6}\$" $line]
                || [regexp "^transform( $int){6}\$" $line]
                || [regexp "^box( $int){4}\$" $line]} {
            set bad [expr {!$after_use}]
        } elseif {[regexp "^rlabel (\\S+)(?: s)? ($int) ($int) ($int) ($int) $int (.+)\$" \
                $line -> type x1 y1 x2 y2 name]
                || [regexp "^flabel (\\S+)(?: s)? ($int) ($int) ($int) ($int) $int \\S+ $int $int $int $int (.+)\$" \
                $line -> type x1 y1 x2 y2 name]} {
            if {$section ne "labels"} {
                set bad 1
            } else {
                lappend labels [list $name $type $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp "^label (\\S+) ($int) ($int) $int (.+)\$" $line -> type x1 y1 name]} {
            if {$section ne "labels"} {
                set bad 1
            } else {
                lappend labels [list $name $type $x1 $y1 $x1 $y1]
            }
        } elseif {[regexp "^port ${int}( \\S+)*\$" $line]} {
            set bad [expr {$section ne "labels"}]
        } elseif {[regexp {^string \S+( .*)?$} $line]} {
            set bad [expr {$section ne "properties"}]
        } else {
            set bad 1
        }
        if {$bad} {
            error "$path line $number: cannot parse '[shorten $line]'"
        }
    }

    if {!$ended} {
        error "$path has no end line (truncated)"
    }
    return [dict create tech $tech scale $scale uses $uses labels $labels paint $paint]
}

# use-line path first, then beside the parent
proc check_ring::subcell_file {parent cell where} {
    set folder [file dirname $parent]
    set candidates {}
    if {$where ne ""} {
        if {[regexp {^\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?(.*)$} $where -> variable rest]} {
            if {![info exists ::env($variable)]} {
                error "subcell $cell: path $where names an unset variable"
            }
            set where $::env($variable)$rest
        }
        set where [file join $folder $where]
        lappend candidates [file join $where $cell.mag] $where
    }
    lappend candidates [file join $folder $cell.mag]
    foreach candidate $candidates {
        if {[file isfile $candidate]} {
            return $candidate
        }
    }
    error "no layout file for subcell $cell of [file tail $parent]"
}

proc check_ring::read_hierarchy {path} {
    set top [read_mag $path]
    set files [dict create [file rootname [file tail $path]] $path]
    set pending [list [list $path $top]]
    while {[llength $pending] > 0} {
        lassign [lindex $pending end] parent contents
        set pending [lrange $pending 0 end-1]
        foreach use [dict get $contents uses] {
            lassign $use cell where
            if {[dict exists $files $cell]} {
                continue
            }
            set file [subcell_file $parent $cell $where]
            dict set files $cell $file
            lappend pending [list $file [read_mag $file]]
        }
    }
    return [list $top [dict keys $files]]
}

# file units to internal units
proc check_ring::unit_ratio {contents} {
    lassign [dict get $contents scale] file_n file_d
    lassign [tech lambda] lambda_n lambda_d
    return [list [expr {$file_n * $lambda_d}] [expr {$file_d * $lambda_n}]]
}

proc check_ring::to_internal {values ratio} {
    lassign $ratio n d
    set result {}
    foreach value $values {
        if {($value * $n) % $d != 0} {
            error "coordinate $value is off the internal grid"
        }
        lappend result [expr {$value * $n / $d}]
    }
    return $result
}

proc check_ring::saved_rects {contents names} {
    set ratio [unit_ratio $contents]
    set rects {}
    dict for {section list} [dict get $contents paint] {
        if {$section ni $names} {
            continue
        }
        foreach rect $list {
            if {$rect eq "tri"} {
                error "ring layer $section has non-Manhattan shapes"
            }
            lappend rects [to_internal $rect $ratio]
        }
    }
    return $rects
}

proc check_ring::bounds {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$box eq ""} {
            set box $rect
            continue
        }
        lassign $box left bottom right top
        set box [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
                [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
    }
    return $box
}

# Open cells are flooded from outside the outline through edges only, so ring
# pieces that touch at a corner count as closed.
proc check_ring::encloses {rects regions outline} {
    lassign $outline left bottom right top
    set xs [list [expr {$left - 1}] [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] [expr {$top + 1}]]
    foreach rect [concat $rects $regions] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs {
        set column($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set row($y) $j
        incr j
    }

    # 0 open, 1 ring, 2 reached from outside
    set grid [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            set base [expr {$j * $columns}]
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                lset grid [expr {$base + $i}] 1
            }
        }
    }

    # flood from the corner outside the outline
    lset grid 0 2
    set stack {0}
    while {[llength $stack] > 0} {
        set k [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        set i [expr {$k % $columns}]
        set neighbours {}
        if {$i > 0} {
            lappend neighbours [expr {$k - 1}]
        }
        if {$i < $columns - 1} {
            lappend neighbours [expr {$k + 1}]
        }
        if {$k >= $columns} {
            lappend neighbours [expr {$k - $columns}]
        }
        if {$k < ($rows - 1) * $columns} {
            lappend neighbours [expr {$k + $columns}]
        }
        foreach next $neighbours {
            if {[lindex $grid $next] == 0} {
                lset grid $next 2
                lappend stack $next
            }
        }
    }

    foreach region $regions {
        lassign $region x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            set base [expr {$j * $columns}]
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                if {[lindex $grid [expr {$base + $i}]] == 2} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Magic finds paint at a point by half-open tiles, so a label on the top or
# right edge of its shape is tried one step down and to the left as well.
proc check_ring::label_point {point type} {
    lassign $point x y
    foreach {dx dy} {0 0 -1 0 0 -1 -1 -1} {
        set candidate [list [expr {$x + $dx}] [expr {$y + $dy}]]
        select clear
        box {*}$candidate {*}$candidate
        select net $type
        set found [llength [lindex [what -list] 0]]
        select clear
        if {$found} {
            return $candidate
        }
    }
    return {}
}

proc check_ring::save_selection {folder name} {
    set path [file join $folder $name]
    select save $path
    return [read_mag $path.mag]
}

# Contacts split the ring into thousands of small rectangles, which makes the
# flood slow, so the rectangles are painted as one type into a scratch cell
# and read back as Magic's merged tiles.
proc check_ring::merge {rects scratch name} {
    variable mask_cell
    set previous [cellname list self]
    cellname create $mask_cell
    load $mask_cell
    foreach rect $rects {
        box {*}$rect
        paint psd
    }
    select clear
    box {*}[bounds $rects]
    select area psd
    set merged [saved_rects [save_selection $scratch $name] [lindex [what -list] 0]]
    select clear
    load $previous
    cellname delete $mask_cell -noprompt
    if {[bounds $merged] ne [bounds $rects]} {
        error "merged ring read back at [bounds $merged], expected [bounds $rects]"
    }
    return $merged
}

proc check_ring::run {path supply instances ring scratch} {
    variable ring_types
    variable well_types
    variable scratch_cell
    variable mask_cell

    set cell [file rootname [file tail $path]]
    if {$supply eq ""} {
        error "no supply label name given"
    }
    if {[llength $instances] == 0} {
        error "no instance names given"
    }
    if {[file extension $path] ne ".mag"} {
        error "$path is not a .mag file"
    }
    if {![file isfile $path]} {
        error "no layout file $path"
    }

    # Every file of the hierarchy is parsed here first, because Magic reports
    # a damaged file and then carries on with what it could read.
    lassign [read_hierarchy $path] top cells
    if {[dict get $top tech] ne [tech name]} {
        error "layout is for technology '[dict get $top tech]', not [tech name]"
    }
    foreach name [concat $cells $scratch_cell $mask_cell] {
        if {$name in [cellname list allcells]} {
            error "cell $name is already in memory, run check_ring in a fresh Magic"
        }
    }

    # load the cell and find the guarded region
    load [file rootname $path]
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell"
    }
    units internal
    set children [cellname list childinst $cell]
    set regions {}
    foreach instance $instances {
        if {$instance ni $children} {
            error "no instance $instance in $cell"
        }
        select clear
        select cell $instance
        set region [select bbox]
        lassign $region x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "instance $instance is empty"
        }
        lappend regions $region
    }
    select clear

    # flat scratch copy
    flatten $scratch_cell
    foreach name $cells {
        if {"available" ni [cellname list flags $name]} {
            error "Magic could not read cell $name"
        }
    }
    load $scratch_cell
    select top cell
    set outline [box values]
    select clear

    # ring material and closure
    box {*}$outline
    select area [join $ring_types($ring) ,]
    set ring_names [lindex [what -list] 0]
    if {[llength $ring_names] == 0} {
        error "no $ring+ ring material ([join $ring_types($ring) {, }]) in $cell"
    }
    set selected [select bbox]
    set rects [saved_rects [save_selection $scratch ring] $ring_names]
    if {[bounds $rects] ne $selected} {
        error "ring read back at [bounds $rects], Magic has $selected"
    }
    select clear
    if {![encloses [merge $rects $scratch ring_merged] $regions $outline]} {
        error "ring does not close around $instances"
    }

    # supply labels of the top cell
    set labels {}
    foreach label [dict get $top labels] {
        if {[lindex $label 0] eq $supply} {
            lappend labels $label
        }
    }
    if {[llength $labels] == 0} {
        error "no label $supply in $cell"
    }

    # ring material on the supply net
    box {*}$outline
    erase [join $well_types ,]
    set ratio [unit_ratio $top]
    set starts {}
    set attached 0
    foreach label $labels {
        lassign $label name type x1 y1 x2 y2
        if {$type eq "space"} {
            continue
        }
        set attached 1
        set point [label_point [to_internal [list $x1 $y1] $ratio] $type]
        if {$point ne ""} {
            lappend starts $point $type
        }
    }
    if {!$attached} {
        error "label $supply is attached to no layer"
    }
    if {[llength $starts] == 0} {
        error "no layout under label $supply"
    }
    set option {}
    foreach {point type} $starts {
        box {*}$point {*}$point
        select {*}$option net $type
        set option more
    }
    set tied [saved_rects [save_selection $scratch tied] $ring_names]
    select clear
    if {[llength $tied] == 0} {
        error "ring is not connected to label $supply"
    }
    if {![encloses [merge $tied $scratch tied_merged] $regions $outline]} {
        error "ring part connected to $supply does not close around $instances"
    }
}

proc check_ring::cleanup {cell scratch} {
    variable scratch_cell
    variable mask_cell
    catch {select clear}
    foreach name [list $mask_cell $scratch_cell] {
        if {$name in [cellname list allcells]} {
            catch {load $cell}
            catch {cellname delete $name -noprompt}
        }
    }
    file delete -force $scratch
}

proc check_ring {args} {
    set ring p
    if {[lindex $args 0] eq "-ring"} {
        set ring [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set instances [lassign $args path supply]
    set cell [file rootname [file tail $path]]

    # scratch folder for saved selections
    set channel [file tempfile scratch]
    close $channel
    file delete $scratch
    file mkdir $scratch

    set units [units]
    try {
        if {$ring ni {p n}} {
            error "ring type '$ring' is neither p nor n"
        }
        check_ring::run $path $supply $instances $ring $scratch
    } on error {message} {
        set reason [lindex [split $message \n] 0]
        return -code error "check_ring $cell: FAIL $reason"
    } finally {
        check_ring::cleanup $cell $scratch
        units {*}$units
    }
    return "check_ring $cell: pass"
}

# arguments from the wrapper, in the environment
proc check_ring::batch {} {
    set arguments {}
    if {$::env(CHECK_RING_TYPE) eq "n"} {
        lappend arguments -ring n
    }
    lappend arguments $::env(CHECK_RING_MAG) $::env(CHECK_RING_SUPPLY) \
            {*}$::env(CHECK_RING_INSTANCES)
    magic_check::verdict check_ring $::env(CHECK_CELL) {check_ring {*}$arguments}
}
