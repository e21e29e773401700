#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here clock.tcl]
source [file join $here recover.tcl]

set stop 780e-6

# the measured decision lies just after its clock edge, by the bridge and
# latch delays and the next time point
set snap 5e-9

proc crossing_time {name current capacitance} {
    global stop
    set low 0.0
    set high $stop
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[ramp_distance $name $middle] - $current * $middle / $capacitance > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc edge_at_or_after {times t} {
    foreach edge $times {
        if {$edge >= $t} {
            return $edge
        }
    }
    return {}
}

proc edge_before {times t} {
    set found {}
    foreach edge $times {
        if {$edge > $t} {
            break
        }
        set found $edge
    }
    return $found
}

proc write_ramp_as {ramp node path} {
    write_ramp $ramp $path.tmp
    set channel [open $path.tmp r]
    set text [read $channel]
    close $channel
    file delete $path.tmp
    set channel [open $path w]
    puts -nonewline $channel [string map [list vref_$ramp vref_$node ref_$ramp ref_$node] $text]
    close $channel
}

proc run_deck {work current capacitance swap} {
    global env here
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $work
    file mkdir $work
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
    file copy [file join $here ideal_conversion.sp] $work
    set channel [open [file join $work settings.inc] w]
    puts $channel [format ".param iin=%.6g capacitance=%.6g" $current $capacitance]
    close $channel
    write_clock ox [file join $work clock.inc]
    if {$swap} {
        write_ramp_as red ox [file join $work ramp_ox.inc]
        write_ramp_as ox red [file join $work ramp_red.inc]
    } else {
        write_ramp_as ox ox [file join $work ramp_ox.inc]
        write_ramp_as red red [file join $work ramp_red.inc]
    }

    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set log [file join $work ideal_conversion.log]
    set status [catch {exec sh -c "cd '$work' && ngspice -b ideal_conversion.sp > ideal_conversion.log 2>&1"}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed, see $log"
    }
    set decisions [dict create]
    foreach name {ox red} {
        if {[regexp -line "^${name}_decision_s = (\\S+)$" $output -> value]
                && [string is double -strict $value]} {
            dict set decisions $name $value
        }
    }
    return $decisions
}

# Each channel must decide on exactly the edge that the second calculation
# predicts, and read low by less than the clock rule's 1 %, or by less than
# P/t on the 10 ns floor before 1 us.
proc compare_channel {name current decisions} {
    global nominal_capacitance snap stop clock_limit clock_tick ramp_start
    set times [edge_times [clock_edges $name]]
    set crossing [crossing_time $name $current $nominal_capacitance]
    set predicted [edge_at_or_after $times $crossing]
    set line [format "%s: %.4g A in, crossing %.3f us, predicted edge %.3f us" \
        $name $current [expr {$crossing * 1e6}] [expr {$predicted * 1e6}]]
    if {![dict exists $decisions $name]} {
        return [list 0 "$line, no decision before the stop at [expr {$stop * 1e6}] us"]
    }
    set decision [dict get $decisions $name]
    set edge [edge_before $times $decision]
    if {$edge eq "" || $decision - $edge > $snap} {
        return [list 0 [format "%s, decision %.4f us on no clock edge" $line [expr {$decision * 1e6}]]]
    }
    set recovered [recovered_current $name $edge]
    set error [expr {($recovered - $current) / $current}]
    append line [format ", decision %.4f us on the edge at %.3f us, recovered %.5g A, error %+.3f %%" \
        [expr {$decision * 1e6}] [expr {$edge * 1e6}] $recovered [expr {$error * 100}]]
    if {abs($edge - $predicted) > $snap / 10} {
        return [list 0 "$line, not the predicted edge"]
    }
    set limit $clock_limit
    if {$crossing < $ramp_start} {
        set limit [expr {$clock_tick / $crossing}]
    }
    if {$error > 0 || $error <= -$limit} {
        return [list 0 [format "%s, outside 0 to -%.2f %%" $line [expr {$limit * 100}]]]
    }
    return [list 1 $line]
}

if {[run_as_command]} {
    run_command ideal_conversion {
        set usage "usage: ideal_conversion.tcl WORK CURRENT ?CAPACITANCE? ?swap?"
        if {[llength $argv] < 2 || [llength $argv] > 4} {
            error $usage
        }
        lassign $argv work current capacitance swap
        set current [read_positive $current current]
        if {$capacitance eq ""} {
            set capacitance $nominal_capacitance
        } else {
            set capacitance [read_positive $capacitance capacitance]
        }
        if {$swap ni {"" swap}} {
            error $usage
        }
        set decisions [run_deck $work $current $capacitance [expr {$swap eq "swap"}]]
        set good 1
        foreach name {ox red} {
            lassign [compare_channel $name $current $decisions] passed line
            puts $line
            set good [expr {$good && $passed}]
        }
        if {!$good} {
            error "ideal conversion disagrees with the second calculation"
        }
        puts "ideal conversion: agrees"
    }
}
