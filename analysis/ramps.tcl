#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] numbers.tcl]

set ramp_curvature 1.6455e6
set ramp_start 1e-6
set ramp_knee 760.8e-6
set ramp_end 767.8e-6
set ramp_pwl_error 10e-6

# times counted in clock ticks land a rounding error either side of the knee
set ramp_rounding 1e-15

set ramps {
    ox  {flat 1.0 sign 1 capacitor 2.0 end 2.02}
    red {flat 1.2 sign -1 capacitor 0.2 end 0.18}
}

proc ramp_setting {name key} {
    global ramps
    if {![dict exists $ramps $name]} {
        error "unknown ramp '$name', expected ox or red"
    }
    return [dict get $ramps $name $key]
}

proc quadratic {name t} {
    global ramp_curvature ramp_start
    set flat [ramp_setting $name flat]
    set sign [ramp_setting $name sign]
    return [expr {$flat + $sign * $ramp_curvature * ($t - $ramp_start) ** 2}]
}

# The quadratic is 59 uV short of 1.95 V (0.25 V) at the knee and reaches
# it only at 760.824 us. The straight part starts from the quadratic at the
# knee and ends on the stated level at the stated time, so the ramp has no
# step and its slope is 10.008 mV/us rather than 10 mV/us.
proc ramp_voltage {name t} {
    global ramp_start ramp_knee ramp_end ramp_rounding
    set flat [ramp_setting $name flat]
    set end [ramp_setting $name end]
    if {$t <= $ramp_start} {
        return $flat
    }
    if {$t <= $ramp_knee + $ramp_rounding} {
        return [quadratic $name $t]
    }
    if {$t < $ramp_end} {
        set knee [quadratic $name $ramp_knee]
        return [expr {$knee + ($end - $knee) * ($t - $ramp_knee) / ($ramp_end - $ramp_knee)}]
    }
    return $end
}

# the slope at the knee is the quadratic's
proc ramp_slope {name t} {
    global ramp_curvature ramp_start ramp_knee ramp_end ramp_rounding
    set sign [ramp_setting $name sign]
    if {$t <= $ramp_start || $t >= $ramp_end} {
        return 0.0
    }
    if {$t <= $ramp_knee + $ramp_rounding} {
        return [expr {2 * $sign * $ramp_curvature * ($t - $ramp_start)}]
    }
    set knee [quadratic $name $ramp_knee]
    return [expr {([ramp_setting $name end] - $knee) / ($ramp_end - $ramp_knee)}]
}

proc ramp_swing {name t} {
    return [expr {abs([ramp_setting $name capacitor] - [ramp_voltage $name $t])}]
}

# A chord of a parabola is off by h^2 f''/8 at its middle, wherever it lies,
# so equal segments meet the error bound everywhere at once.
proc ramp_segments {bound} {
    global ramp_curvature ramp_start ramp_knee
    set longest [expr {sqrt(8 * $bound / (2 * $ramp_curvature))}]
    return [expr {int(ceil(($ramp_knee - $ramp_start) / $longest))}]
}

proc ramp_points {name {segments {}}} {
    global ramp_start ramp_knee ramp_end ramp_pwl_error
    if {$segments eq ""} {
        set segments [ramp_segments $ramp_pwl_error]
    }
    set points [list 0.0 [ramp_voltage $name 0.0]]
    for {set i 0} {$i <= $segments} {incr i} {
        set t [expr {$ramp_start + ($ramp_knee - $ramp_start) * $i / $segments}]
        lappend points $t [ramp_voltage $name $t]
    }
    lappend points $ramp_end [ramp_voltage $name $ramp_end]
    return $points
}

proc write_ramp {name path {delay 0.0} {segments {}}} {
    set points [ramp_points $name $segments]
    set lines [list "* reference ramp $name, written by analysis/ramps.tcl" \
        "vref_$name ref_$name 0 pwl("]
    foreach {t v} $points {
        lappend lines [format "+ %.6fu %.9f" [expr {$t * 1e6}] $v]
    }
    lappend lines [format "+ ) td=%.6fu" [expr {$delay * 1e6}]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [expr {[llength $points] / 2}]
}

# the command form of the PWL writers: ox|red FILE ?DELAY?
proc pwl_arguments {program arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: $program ox|red FILE ?DELAY?"
    }
    lassign $arguments name path delay
    ramp_setting $name flat
    if {$delay eq ""} {
        set delay 0
    }
    set delay [read_number $delay delay]
    if {$delay < 0} {
        error "delay must not be negative"
    }
    return [list $name $path $delay]
}

if {[run_as_command]} {
    run_command ramps {
        lassign [pwl_arguments ramps.tcl $argv] name path delay
        set count [write_ramp $name $path $delay]
        puts "ramp $name: $count points, within [expr {$ramp_pwl_error * 1e6}] uV of the formula"
    }
}
