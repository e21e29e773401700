#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] ramps.tcl]

# times of the table in ticks of 10 ns, so that edges add up exactly
set clock_tick 10e-9
set clock_limit 0.01
set clock_rule_start [expr {round($ramp_start / $clock_tick)}]
set clock_rule_end [expr {round($ramp_knee / $clock_tick)}]
set clock_late_period 10
set clock_stop [expr {round(775e-6 / $clock_tick)}]
set clock_edge 100e-12

proc sensitivity {name t} {
    return [expr {1.0 / $t + abs([ramp_slope $name $t]) / [ramp_swing $name $t]}]
}

# S is convex on the quadratic (1/t and the slope over the swing both are),
# so its worst over an interval is at one end.
proc period_meets_rule {name start period} {
    global clock_tick clock_limit clock_rule_end
    set end [expr {min($start + $period, $clock_rule_end)}]
    set worst [expr {max([sensitivity $name [expr {$start * $clock_tick}]],
                         [sensitivity $name [expr {$end * $clock_tick}]])}]
    return [expr {($end - $start) * $clock_tick * $worst < $clock_limit}]
}

proc clock_edges {name} {
    global clock_rule_start clock_rule_end clock_late_period clock_stop clock_tables
    ramp_setting $name flat
    if {[info exists clock_tables($name)]} {
        return $clock_tables($name)
    }
    set edges {}
    for {set edge 1} {$edge <= $clock_rule_start} {incr edge} {
        lappend edges $edge
    }

    # The 10 ns floor is kept where no period meets the rule. That happens at
    # 1 us alone, where S is 1/t and the floor gives exactly 1 %.
    set edge $clock_rule_start
    while {$edge < $clock_rule_end} {
        set period 1
        while {$edge + $period < $clock_rule_end
               && [period_meets_rule $name $edge [expr {2 * $period}]]} {
            set period [expr {2 * $period}]
        }
        set edge [expr {min($edge + $period, $clock_rule_end)}]
        lappend edges $edge
    }

    while {$edge < $clock_stop} {
        incr edge $clock_late_period
        lappend edges $edge
    }
    set clock_tables($name) $edges
    return $edges
}

proc edge_times {edges} {
    global clock_tick
    set times {}
    foreach edge $edges {
        lappend times [expr {$edge * $clock_tick}]
    }
    return $times
}

# runs of equal periods as {from to period count}, in ticks
proc period_runs {edges} {
    set runs {}
    set previous 0
    foreach edge $edges {
        set period [expr {$edge - $previous}]
        if {[llength $runs] > 0 && [lindex $runs end 2] == $period} {
            lset runs end 1 $edge
            lset runs end 3 [expr {[lindex $runs end 3] + 1}]
        } else {
            lappend runs [list $previous $edge $period 1]
        }
        set previous $edge
    }
    return $runs
}

# Each period is a rising edge, on which the comparator decides, and a
# falling edge halfway to the next rising edge. An edge is one pair of points
# centred on its time.
proc write_clock {name path {delay 0.0}} {
    global clock_tick clock_edge clock_late_period
    set edges [clock_edges $name]
    set half [expr {$clock_edge / 2 * 1e6}]
    set lines [list "* comparator clock for ramp $name, written by analysis/clock.tcl" \
        "vclk clk 0 pwl(" "+ 0 0"]
    set following [lrange $edges 1 end]
    lappend following [expr {[lindex $edges end] + $clock_late_period}]
    foreach edge $edges next $following {
        set rise [expr {$edge * $clock_tick * 1e6}]
        set fall [expr {($edge + $next) / 2.0 * $clock_tick * 1e6}]
        lappend lines [format "+ %.6fu 0 %.6fu {vdd}" [expr {$rise - $half}] [expr {$rise + $half}]]
        lappend lines [format "+ %.6fu {vdd} %.6fu 0" [expr {$fall - $half}] [expr {$fall + $half}]]
    }
    lappend lines [format "+ ) td=%.6fu" [expr {$delay * 1e6}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $edges]
}

if {[run_as_command]} {
    run_command clock {
        lassign [pwl_arguments clock.tcl $argv] name path delay
        set count [write_clock $name $path $delay]
        puts "clock $name: $count edges to [expr {$clock_stop * $clock_tick * 1e6}] us"
        puts "from (us)  to (us)  period (ns)  edges"
        foreach run [period_runs [clock_edges $name]] {
            lassign $run from to period edges
            puts [format "%9.2f %8.2f %12d %6d" [expr {$from * $clock_tick * 1e6}] \
                [expr {$to * $clock_tick * 1e6}] [expr {round($period * $clock_tick * 1e9)}] $edges]
        }
    }
}
