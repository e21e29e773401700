#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] ramps.tcl]

set nominal_capacitance 200e-15
set calibration_current 20e-9
set trim_top 31
set trim_middle 15

# trim_span at typical in doc/integrators.md, 29.2 % of the code 15
# capacitance over 31 steps
set trim_step [expr {0.292 / 31}]

# distance from the capacitor's start level to the ramp, positive while the
# ramp has not reached the start level
proc ramp_distance {name t} {
    set sign [ramp_setting $name sign]
    return [expr {$sign * ([ramp_setting $name capacitor] - [ramp_voltage $name $t])}]
}

# A decision once the ramp has reached the start level returns 0 A, below
# the range, so that a late channel still gives a figure.
proc recovered_current {name t {capacitance {}}} {
    global nominal_capacitance
    if {$capacitance eq ""} {
        set capacitance $nominal_capacitance
    }
    ramp_setting $name flat
    if {$t <= 0} {
        error "decision time must be above zero"
    }
    set distance [ramp_distance $name $t]
    if {$distance <= 0} {
        return 0.0
    }
    return [expr {$capacitance * $distance / $t}]
}

proc calibrated_capacitance {name t} {
    global calibration_current
    ramp_setting $name flat
    if {$t <= 0} {
        error "calibration time must be above zero"
    }
    set distance [ramp_distance $name $t]
    if {$distance <= 0} {
        error "calibration decided at [format %.3f [expr {$t * 1e6}]] us, after the ramp passed the start level"
    }
    return [expr {$calibration_current * $t / $distance}]
}

# The capacitance is taken as linear in the code, C(n) = C15 (1 + step (n - 15)).
# A code outside 0 to 15 is clamped to the nearer end and reported, so that
# the measurement still runs and its error row fails as a figure.
proc trim_code {capacitance code {step {}}} {
    global nominal_capacitance trim_top trim_middle trim_step
    if {$step eq ""} {
        set step $trim_step
    }
    if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] > $trim_top} {
        error "trim code '$code' is not a whole number from 0 to $trim_top"
    }
    set code [scan $code %d]
    if {$step <= 0 || $step >= 1.0 / $trim_middle} {
        error "trim step $step is outside 0 to 1/$trim_middle of the code $trim_middle capacitance"
    }
    if {$capacitance <= 0} {
        error "capacitance must be above zero"
    }
    set middle [expr {$capacitance / (1 + $step * ($code - $trim_middle))}]
    set wanted [expr {$trim_middle + ($nominal_capacitance / $middle - 1) / $step}]
    set chosen [expr {min(max(round($wanted), 0), $trim_top)}]
    set trimmed [expr {$middle * (1 + $step * ($chosen - $trim_middle))}]
    return [dict create from $code code $chosen wanted $wanted clamped [expr {$chosen != round($wanted)}] \
        capacitance $trimmed]
}

if {[run_as_command]} {
    run_command recover {
        set usage "usage: recover.tcl current ox|red TIME, or recover.tcl trim ox|red TIME CODE ?STEP_PCT?"
        lassign $argv command name time code step
        if {$command eq "current" && [llength $argv] == 3} {
            ramp_setting $name flat
            set t [read_number $time "decision time"]
            set current [recovered_current $name $t]
            if {$current == 0} {
                puts [format "current %s: below range (0 A), the ramp has passed the start level at %.3f us" \
                    $name [expr {$t * 1e6}]]
            } else {
                puts [format "current %s: %.6g A at %.3f us" $name $current [expr {$t * 1e6}]]
            }
        } elseif {$command eq "trim" && [llength $argv] in {4 5}} {
            ramp_setting $name flat
            set t [read_number $time "calibration time"]
            if {$step ne ""} {
                set step [expr {[read_positive $step "trim step"] / 100}]
            }
            set capacitance [calibrated_capacitance $name $t]
            set result [trim_code $capacitance $code $step]
            puts [format "capacitance %s: %.2f fF at code %d" $name [expr {$capacitance * 1e15}] [dict get $result from]]
            if {[dict get $result clamped]} {
                puts [format "code %d, clamped: 200 fF needs code %.1f, and code %d leaves %.2f fF" \
                    [dict get $result code] [dict get $result wanted] [dict get $result code] \
                    [expr {[dict get $result capacitance] * 1e15}]]
            } else {
                puts [format "code %d, %.2f fF" [dict get $result code] \
                    [expr {[dict get $result capacitance] * 1e15}]]
            }
        } else {
            error $usage
        }
    }
}
