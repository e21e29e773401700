#!/usr/bin/env tclsh

namespace eval profiles {
    variable capacitance 200e-15
    variable start_level 2.0
    variable delay 1.99e-9
    variable half_period 5e-9
    variable offset 1.2e-3
    variable kickback 0.7e-3

    # one 8-bit DAC feeds both channels through their sample-and-hold
    # circuits, so it spans 0 V to 2 V to reach 1.925 V and 0.075 V
    variable dac_range 2.0
    variable dac_bits 8

    variable lowest 20e-12
    variable highest 800e-9
    variable points_per_decade 200
    variable names {quadratic square_root linear constant}
    variable thesis {quadratic 6.65 square_root 6.65 linear 6.65 constant 38}
}

proc profiles::check_name {name} {
    variable names
    if {$name ni $names} {
        error "unknown profile '$name', expected one of: [join $names {, }]"
    }
}

# reference ramps of equations 3.16 to 3.19, flat at 1 V before 1 us
proc profiles::reference {name time} {
    check_name $name
    set since [expr {$time - 1e-6}]
    switch $name {
        quadratic {
            if {$since <= 0} { return 1.0 }
            return [expr {1.0 + 1.6455e6 * $since * $since}]
        }
        square_root {
            if {$since <= 0} { return 1.0 }
            return [expr {1.0 + 33.78 * sqrt($since)}]
        }
        linear {
            return [expr {1.234e3 * $time + 0.9997}]
        }
        constant {
            return 1.925
        }
    }
}

# the constant never changes code, so it has no DAC step
proc profiles::dac_step {name} {
    variable dac_range
    variable dac_bits
    check_name $name
    if {$name eq "constant"} {
        return 0.0
    }
    return [expr {0.5 * $dac_range / (2 ** $dac_bits)}]
}

proc profiles::swing {name time} {
    variable start_level
    return [expr {$start_level - [reference $name $time]}]
}

proc profiles::crossing {name current} {
    variable capacitance
    if {![string is double -strict $current] || $current <= 0} {
        error "current '$current' is not a positive number"
    }
    set ramp_at_zero [swing $name 0.0]
    if {$ramp_at_zero <= 0} {
        error "profile $name starts at or above the capacitor start level"
    }

    # bracket the crossing, then bisect
    set low 0.0
    set high 1e-9
    while {[swing $name $high] - $current * $high / $capacitance > 0} {
        set low $high
        set high [expr {2.0 * $high}]
        if {$high > 1.0} {
            error "profile $name is never crossed by $current A within 1 s"
        }
    }
    for {set i 0} {$i < 200 && $high - $low > 1e-15 * $high} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[swing $name $middle] - $current * $middle / $capacitance > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The ramp's slope over the late interval is taken as a secant, because the
# square-root profile has an unbounded slope at 1 us.
proc profiles::ramp_slope {name time late} {
    set before [reference $name $time]
    set after [reference $name [expr {$time + $late}]]
    return [expr {abs($after - $before) / $late}]
}

# relative error terms of one conversion, equations 3.13 to 3.15
proc profiles::terms {name current} {
    variable capacitance
    variable delay
    variable half_period
    variable offset
    variable kickback
    set time [crossing $name $current]
    set swing [swing $name $time]
    set late [expr {$delay + $half_period}]

    # offset and kickback as the time of equation 3.14, over 1/t
    set offset_time [expr {$capacitance * $offset / $current}]
    set kickback_time [expr {$capacitance * $kickback / $current}]
    set weight [expr {$capacitance * $swing / ($time * $time) / $current}]

    dict set terms crossing $time
    dict set terms swing $swing
    dict set terms offset [expr {$weight * $offset_time}]
    dict set terms kickback [expr {$weight * $kickback_time}]
    dict set terms dac [expr {$capacitance / $time * [dac_step $name] / $current}]
    dict set terms late_flat [expr {$weight * $late}]
    dict set terms late_ramp [expr {$late * [ramp_slope $name $time $late] / $swing}]
    return $terms
}

proc profiles::thesis_error {terms} {
    dict with terms {
        return [expr {$offset + $kickback + $dac + $late_flat}]
    }
}

proc profiles::full_error {terms} {
    return [expr {[thesis_error $terms] + [dict get $terms late_ramp]}]
}

proc profiles::currents {} {
    variable lowest
    variable highest
    variable points_per_decade
    set count [expr {int(ceil(log10($highest / $lowest) * $points_per_decade))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$lowest * ($highest / $lowest) ** (double($k) / $count)}]
    }
    return $result
}

proc profiles::curve {name} {
    set rows {}
    foreach current [currents] {
        set terms [terms $name $current]
        lappend rows [list $current $terms [thesis_error $terms] [full_error $terms]]
    }
    return $rows
}

# worst row of a curve for the error in column 2 (thesis) or 3 (full)
proc profiles::worst {rows column} {
    set best {}
    foreach row $rows {
        if {$best eq "" || [lindex $row $column] > [lindex $best $column]} {
            set best $row
        }
    }
    return $best
}

proc profiles::write_csv {path curves} {
    package require csv
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [csv::join {profile current_a crossing_s swing_v offset_pct kickback_pct dac_pct late_flat_pct late_ramp_pct thesis_pct full_pct}]
    dict for {name rows} $curves {
        foreach row $rows {
            lassign $row current terms thesis full
            set line [list $name [format %.6g $current]]
            lappend line [format %.6g [dict get $terms crossing]] [format %.6g [dict get $terms swing]]
            foreach key {offset kickback dac late_flat late_ramp} {
                lappend line [format %.6g [expr {100 * [dict get $terms $key]}]]
            }
            lappend line [format %.6g [expr {100 * $thesis}]] [format %.6g [expr {100 * $full}]]
            puts $channel [csv::join $line]
        }
    }
    close $channel
}

proc profiles::current_label {current} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
        if {$current >= $scale * 0.9999} {
            return [format "%.4g %s" [expr {$current / $scale}] $unit]
        }
    }
    return [format "%.4g A" $current]
}

proc profiles::report {csv_path} {
    variable names
    variable thesis
    variable dac_range
    variable dac_bits
    set curves [dict create]
    foreach name $names {
        dict set curves $name [curve $name]
    }
    write_csv $csv_path $curves

    puts [format "DAC %d bits over 0 V to %.3g V, half a step %.3f mV" \
        $dac_bits $dac_range [expr {1e3 * 0.5 * $dac_range / (2 ** $dac_bits)}]]
    puts ""
    puts "maximum relative error from 20 pA to 800 nA; the thesis's figures are for comparison only"
    puts [format "%-12s %8s %10s %10s %12s %10s %10s" profile thesis "eq 3.13" at "no kickback" "with S(t)" at]
    foreach name $names {
        set rows [dict get $curves $name]
        set flat [worst $rows 2]
        set full [worst $rows 3]
        set bare [expr {[lindex $flat 2] - [dict get [lindex $flat 1] kickback]}]
        puts [format "%-12s %7.2f%% %9.2f%% %10s %11.2f%% %9.2f%% %10s" $name [dict get $thesis $name] \
            [expr {100 * [lindex $flat 2]}] [current_label [lindex $flat 0]] [expr {100 * $bare}] \
            [expr {100 * [lindex $full 3]}] [current_label [lindex $full 0]]]
    }

    puts ""
    puts "terms at the worst current with S(t), in %"
    puts [format "%-12s %10s %10s %8s %8s %8s %8s %8s" profile current crossing offset kickback dac "late 1/t" "late ramp"]
    foreach name $names {
        lassign [worst [dict get $curves $name] 3] current terms
        puts [format "%-12s %10s %8.4g us %8.3f %8.3f %8.3f %8.3f %8.3f" $name [current_label $current] \
            [expr {1e6 * [dict get $terms crossing]}] \
            [expr {100 * [dict get $terms offset]}] [expr {100 * [dict get $terms kickback]}] \
            [expr {100 * [dict get $terms dac]}] [expr {100 * [dict get $terms late_flat]}] \
            [expr {100 * [dict get $terms late_ramp]}]]
    }
    puts ""
    puts "curves written to $csv_path"
}

proc profiles::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set command [lindex $arguments 0]
    switch -- $command {
        "" {
            report [file join $root build profiles profiles.csv]
        }
        reference {
            if {[llength $arguments] != 3} {
                error "usage: profiles.tcl reference PROFILE TIME"
            }
            lassign $arguments - name time
            if {![string is double -strict $time]} {
                error "time '$time' is not a number"
            }
            puts [format %.6f [reference $name $time]]
        }
        crossing {
            if {[llength $arguments] != 3} {
                error "usage: profiles.tcl crossing PROFILE CURRENT"
            }
            lassign $arguments - name current
            check_name $name
            set time [crossing $name $current]
            puts [format "%.6e s, swing %.6f V" $time [swing $name $time]]
        }
        default {
            error "unknown command '$command', expected reference or crossing"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {profiles::main $argv} message]} {
        puts stderr "profiles: $message"
        exit 1
    }
}
