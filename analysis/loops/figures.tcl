# each edit's start of a line must begin exactly one line of the netlist
proc edit_netlist {text edits} {
    set lines [split $text "\n"]
    foreach {from to} $edits {
        set found {}
        set i 0
        foreach line $lines {
            if {$line eq $from || [string first "$from " $line] == 0} {
                lappend found $i
            }
            incr i
        }
        if {[llength $found] != 1} {
            error "not exactly one line '$from' in the netlist"
        }
        set i [lindex $found 0]
        set lines [lreplace $lines $i $i "$to[string range [lindex $lines $i] [string length $from] end]"]
    }
    return [join $lines "\n"]
}

# offset in mV at a level, or none where the sweep found no balance
proc offset_of {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return none
}

# gain over the gate span from the offsets in mV at its ends, or none
proc span_gain {values channel levels} {
    set low [offset_of $values ${channel}_offset_gate_[lindex $levels 0]]
    set high [offset_of $values ${channel}_offset_gate_[lindex $levels end]]
    if {$low eq "none" || $high eq "none" || $low <= $high} {
        return none
    }
    return [expr {1000.0 * ([lindex $levels end] - [lindex $levels 0]) / ($low - $high)}]
}

proc parallel {args} {
    check_values parallel [lrepeat [llength $args] r] $args
    set sum 0.0
    foreach r $args {
        set sum [expr {$sum + 1.0 / $r}]
    }
    return [expr {1.0 / $sum}]
}

# every third of a decade from low, and high itself at the end
proc thirds {low high} {
    if {![is_number $low] || ![is_number $high] || $low <= 0 || $high < $low} {
        error "no thirds of a decade from $low to $high"
    }
    set values {}
    for {set k 0} {$low * pow(10.0, $k / 3.0) < $high * 0.999} {incr k} {
        lappend values [expr {$low * pow(10.0, $k / 3.0)}]
    }
    lappend values $high
    return $values
}

# the amplifier of one channel at one corner from the figures of make amplifiers
proc amplifier_of {values corner channel} {
    set amplifier [dict create]
    foreach {name key} {gm gm_s rout rout_ohm lead lead_ohm lag lag_ohm co co_10k_f} {
        dict set amplifier $name [value_of $values $corner.${channel}_$key]
    }
    dict set amplifier cg [value_of $values $corner.cg_f]
    dict set amplifier c2 [value_of $values $corner.c2_f]
    if {$channel eq "ox"} {
        dict set amplifier follower_gm [value_of $values $corner.ox_follower_gm_s]
        dict set amplifier follower_c [value_of $values $corner.ox_follower_c_f]
    }
    return $amplifier
}

# least margin over a grid, and where: current, cdl, rs and the crossing in Hz
proc worst_margin {amplifier table channel cdls resistances currents} {
    set results {}
    foreach current $currents {
        set cascode [cascode_point $table $channel $current]
        foreach cdl $cdls {
            foreach rs $resistances {
                lassign [phase_margin [loop_gain $amplifier $cascode $cdl $rs]] margin frequency
                lappend results [list $current $cdl $rs $frequency] $margin
            }
        }
    }
    return [least $results]
}
