#!/usr/bin/env tclsh

namespace eval trim_steps {
    variable channels {ox red}
    variable top 31
    variable middle 15
}

# CHANNEL -> CODE -> capacitance in fF, from the deck's "ox_code3_fast_ff = 205.4" lines
proc trim_steps::read_capacitances {path} {
    variable channels
    variable top
    if {![file isfile $path]} {
        error "no bench log $path"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel

    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([a-z]+)_code([0-9]+)_fast_ff\s*=} $line -> name code]} {
            continue
        }
        set where "$path line $number"
        if {![regexp {^\s*[a-z]+_code[0-9]+_fast_ff\s*=\s*(\S+)\s*$} $line -> value]
                || ![string is double -strict $value]} {
            error "$where: cannot parse '[string trim $line]'"
        }
        if {$name ni $channels} {
            error "$where: unknown channel '$name'"
        }
        set code [scan $code %d]
        if {$code > $top} {
            error "$where: code $code is past $top"
        }
        if {$value <= 0} {
            error "$where: capacitance $value fF is not above zero"
        }
        if {[dict exists $found $name $code]} {
            error "$where: code $code of $name appears twice"
        }
        dict set found $name $code $value
    }
    return $found
}

# largest adjacent step of one channel in % of its code 15 capacitance, as
# {percent from to}; a falling step counts by its size
proc trim_steps::largest {name capacitances} {
    variable top
    variable middle
    for {set code 0} {$code <= $top} {incr code} {
        if {![dict exists $capacitances $name $code]} {
            error "no code $code capacitance of $name"
        }
    }
    set reference [dict get $capacitances $name $middle]
    set result {}
    for {set code 0} {$code < $top} {incr code} {
        set low [dict get $capacitances $name $code]
        set high [dict get $capacitances $name [expr {$code + 1}]]
        set step [expr {100.0 * abs($high - $low) / $reference}]
        if {$result eq "" || $step > [lindex $result 0]} {
            set result [list $step $code [expr {$code + 1}]]
        }
    }
    return $result
}

proc trim_steps::main {arguments} {
    variable channels
    if {[llength $arguments] > 1} {
        error "usage: trim_steps.tcl ?LOG?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "usage: trim_steps.tcl ?LOG?, or run with SIGNOFF_DIR set"
    }
    set capacitances [read_capacitances $path]

    # every channel first, so that a missing code prints no figure
    set results {}
    foreach name $channels {
        lappend results $name [largest $name $capacitances]
    }
    foreach {name result} $results {
        lassign $result step from to
        puts [format "%s largest step from code %d to %d" $name $from $to]
    }
    foreach {name result} $results {
        puts [format "step_pct = %.4f" [lindex $result 0]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_steps::main $argv} problem]} {
        puts stderr "trim_steps: $problem"
        exit 1
    }
    exit 0
}
