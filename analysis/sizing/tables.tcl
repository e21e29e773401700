proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# columns of a wrdata file written with wr_singlescale and wr_vecnames
proc read_columns {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows"
    }
    set names [lindex $lines 0]
    foreach name $names {
        if {[is_number $name]} {
            error "$path: no header line"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row: [llength $line] fields for [llength $names] names"
        }
        foreach name $names field $line {
            if {![is_number $field]} {
                error "$path line $row: $field is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

# "name = number" lines of an ngspice log
proc read_values {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Za-z_][\w.]*) = (\S*)\s*$} $line -> name field]} {
            if {![is_number $field]} {
                error "value $name is not a number: $field"
            }
            dict set values $name $field
        }
    }
    return $values
}

proc value_of {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    return [dict get $values $name]
}

# x where y reaches level, y positive and rising or falling, interpolated in log y
proc at_level {xs ys level} {
    if {$level <= 0} {
        error "level $level is not positive"
    }
    set target [expr {log($level)}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 <= 0 || $y1 <= 0} {
            continue
        }
        set l0 [expr {log($y0)}]
        set l1 [expr {log($y1)}]
        if {($l0 - $target) * ($l1 - $target) <= 0 && $l0 != $l1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 + ($x1 - $x0) * ($target - $l0) / ($l1 - $l0)}]
        }
    }
    error "level $level outside the sweep"
}

# y at x, linear between the two neighbouring points
proc value_at {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 - $x) * ($x1 - $x) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x outside the sweep"
}

# a key and value from a list of pairs, the least or the greatest value
proc least {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no pairs to choose from"
    }
    set best {}
    foreach {key value} $pairs {
        if {![is_number $value]} {
            error "$key: $value is not a number"
        }
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc greatest {pairs} {
    set negated {}
    foreach {key value} $pairs {
        if {![is_number $value]} {
            error "$key: $value is not a number"
        }
        lappend negated $key [expr {-$value}]
    }
    lassign [least $negated] key value
    return [list $key [expr {-$value}]]
}

# a deck moved to another corner; each line must be there exactly once
proc corner_deck {text process temp vdd} {
    foreach {pattern replacement} [list \
            {(?n)^\.lib cornerMOShv\.lib mos_tt(_mismatch)?$} ".lib cornerMOShv.lib mos_$process\\1" \
            {(?n)^\.temp 37$} ".temp $temp" \
            {(?n)^\.param vdd=3\.3$} ".param vdd=$vdd"] {
        if {[regexp -all $pattern $text] != 1} {
            error "deck does not hold exactly one line matching $pattern"
        }
        regsub $pattern $text $replacement text
    }
    return $text
}

proc seed_deck {text seed} {
    if {[regexp -all {(?n)^\.option seed=1$} $text] != 1} {
        error "deck does not hold exactly one .option seed=1 line"
    }
    if {$seed == 0} {
        regsub {(?n)^\.lib cornerMOShv\.lib mos_tt_mismatch$} $text {.lib cornerMOShv.lib mos_tt} text
        return $text
    }
    regsub {(?n)^\.option seed=1$} $text ".option seed=$seed" text
    return $text
}

proc format_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row of [llength $row] cells under [llength $header] headings"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}
