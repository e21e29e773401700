#!/usr/bin/env tclsh

package require csv

namespace eval budget {
    variable limit 7.8
    variable binding {typical slow_cold fast_hot}
    variable units {reset_charge fC reset_leak pA trim_step %}
    variable header {row where value unit netlist}
    variable channels 2

    # 20 pA crossing: 15 fC on 200 fF over a 75 mV swing
    variable charge_20p 15.0
    variable current_20p 20.0

    # 600 nA crossing: 200 fC over a 1 V swing
    variable charge_600n 200.0
    variable current_600n 600000.0
    variable swing_600n 1000.0

    variable offset_mv 1.1
    variable kickback_fc 0.11
    variable wakeup_fc 0.11

    # loop amplifiers as designed (doc/loops.md): dc gain and input noise
    # over 1 Hz to 1.25 kHz in uV rms, typical
    variable ota_gain {ox 102 red 199}
    variable ota_noise_uv {ox 51.5 red 33.2}
}

proc budget::read_values {path} {
    variable header
    variable units
    if {![file isfile $path]} {
        error "no sign-off figures $path; run signoff run signoff/frontend.toml first"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    if {[csv::split [lindex $lines 0]] ne $header} {
        error "$path line 1: header is not [join $header ,]"
    }

    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            error "$where: empty line"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$where: cannot parse '$line', expected [llength $header] fields"
        }
        lassign $fields row corner value unit netlist
        if {$row eq "" || $corner eq ""} {
            error "$where: cannot parse '$line', no row or corner"
        }
        if {![string is double -strict $value]} {
            error "$where: cannot parse value '$value' of $row"
        }
        if {$row eq "noise"} {
            if {$unit ne "pA"} {
                error "$where: noise is in '$unit', expected pA"
            }
            dict lappend values noise $corner $value
            continue
        }
        if {![dict exists $units $row]} {
            continue
        }
        if {$unit ne [dict get $units $row]} {
            error "$where: $row is in '$unit', expected [dict get $units $row]"
        }
        if {$netlist ne "layout"} {
            error "$where: $row is from the $netlist netlist, expected layout"
        }
        dict lappend values $row $corner $value
    }
    return $values
}

# worse channel of one row at one corner
proc budget::worst {values row corner} {
    variable channels
    set found {}
    if {[dict exists $values $row]} {
        foreach {where value} [dict get $values $row] {
            if {$where eq $corner} {
                lappend found $value
            }
        }
    }
    if {[llength $found] == 0} {
        error "no $row figure at $corner"
    }
    if {[llength $found] != $channels} {
        error "$row at $corner has [llength $found] figures, expected $channels, one for each channel"
    }
    set result 0.0
    foreach value $found {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

proc budget::corners {values} {
    variable binding
    variable units
    set found {}
    dict for {row pairs} $values {
        foreach {corner value} $pairs {
            if {$corner ni $found} {
                lappend found $corner
            }
        }
    }
    foreach corner $binding {
        if {$corner ni $found} {
            error "no figures at the binding corner $corner"
        }
    }

    # binding corners first, then any other corner in the order found
    set ordered $binding
    foreach corner $found {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    return $ordered
}

# each term is {name source figure error_pct}
proc budget::terms_20p {values corner} {
    variable charge_20p
    variable current_20p
    set charge [worst $values reset_charge $corner]
    set leak [worst $values reset_leak $corner]
    set step [worst $values trim_step $corner]
    set plan "plan, no bench yet"
    return [list \
        [list "clock quantisation" $plan "P S below 1 %" 1.0] \
        [list "comparator offset" $plan "1.1 mV" 1.5] \
        [list "net kickback" $plan "0.11 fC" 0.75] \
        [list "reset charge" "reset_charge, worse channel" [format "%.4g fC" $charge] \
            [expr {100.0 * $charge / $charge_20p}]] \
        [list "leakage" "reset_leak, worse channel" [format "%.4g pA" $leak] \
            [expr {100.0 * $leak / $current_20p}]] \
        [list "wake-up charge" $plan "0.11 fC" 0.75] \
        [list "trim step" "trim_step, half the largest" [format "%.4g %%" $step] \
            [expr {$step / 2.0}]] \
        [list "calibration quantisation" $plan "20 nA on about 80 ns" 0.8] \
        [list "cascode output conductance" $plan "over a 75 mV swing" 0.5]]
}

proc budget::terms_600n {values corner} {
    variable charge_600n
    variable current_600n
    variable swing_600n
    variable offset_mv
    variable kickback_fc
    variable wakeup_fc
    set charge [worst $values reset_charge $corner]
    set leak [worst $values reset_leak $corner]
    set step [worst $values trim_step $corner]
    set plan "plan, no bench yet"
    return [list \
        [list "clock floor" $plan "10 ns at 333 ns" 3.0] \
        [list "comparator offset" $plan "1.1 mV over 1 V" [expr {100.0 * $offset_mv / $swing_600n}]] \
        [list "net kickback" $plan "0.11 fC of 200 fC" [expr {100.0 * $kickback_fc / $charge_600n}]] \
        [list "reset charge" "reset_charge, worse channel" [format "%.4g fC" $charge] \
            [expr {100.0 * $charge / $charge_600n}]] \
        [list "leakage" "reset_leak, worse channel" [format "%.4g pA" $leak] \
            [expr {100.0 * $leak / $current_600n}]] \
        [list "wake-up charge" $plan "0.11 fC of 200 fC" [expr {100.0 * $wakeup_fc / $charge_600n}]] \
        [list "trim step" "trim_step, half the largest" [format "%.4g %%" $step] \
            [expr {$step / 2.0}]] \
        [list "calibration quantisation" $plan "20 nA on about 80 ns" 0.8] \
        [list "cascode output conductance" $plan "over a 1 V swing" 1.0]]
}

# band noise of the noise bench beside the 20 pA sum, never in it
proc budget::noise_line {values corner} {
    variable ota_gain
    variable ota_noise_uv
    variable current_20p
    set inputs [format "OTA A0 %s and %s, input noise %s and %s uV rms (ox and red)" \
        [dict get $ota_gain ox] [dict get $ota_gain red] \
        [dict get $ota_noise_uv ox] [dict get $ota_noise_uv red]]
    set found {}
    if {[dict exists $values noise]} {
        foreach {where value} [dict get $values noise] {
            if {$where eq $corner} {
                lappend found $value
            }
        }
    }
    if {[llength $found] == 0} {
        return "noise (R12), beside the sum: no noise.input_pa at $corner; $inputs"
    }
    set worst [lindex [lsort -real -decreasing $found] 0]
    return [format "noise (R12), beside the sum: %.3g pA over 1 Hz to 1.25 kHz, %.3g %% of 20 pA; %s" \
        $worst [expr {100.0 * $worst / $current_20p}] $inputs]
}

proc budget::total {terms} {
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + [lindex $term 3]}]
    }
    return $sum
}

proc budget::print_table {title terms} {
    puts $title
    puts [format "  %-27s %-27s %-21s %8s" term source figure error]
    foreach term $terms {
        lassign $term name source figure error
        puts [format "  %-27s %-27s %-21s %7.3f %%" $name $source $figure $error]
    }
    puts [format "  %-27s %-27s %-21s %7.3f %%" sum "" "" [total $terms]]
}

proc budget::parse_listed {text} {
    set listed {}
    foreach name [split $text ", "] {
        if {$name eq ""} {
            continue
        }
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "cannot parse listed corner '$name'"
        }
        lappend listed $name
    }
    return $listed
}

proc budget::main {arguments} {
    variable limit
    set root [file dirname [file dirname [file normalize [info script]]]]
    set path [file join $root build signoff frontend spec values.csv]
    set listed {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            --listed {
                if {[llength $arguments] == 0} {
                    error "usage: budget.tcl \[--listed CORNERS\] \[VALUES.csv\]"
                }
                set arguments [lassign $arguments text]
                lappend listed {*}[parse_listed $text]
            }
            -* {
                error "unknown option '$argument'"
            }
            default {
                set path $argument
            }
        }
    }

    set values [read_values $path]
    set corners [corners $values]
    foreach name $listed {
        if {$name ni $corners} {
            error "listed corner $name has no figures in $path"
        }
    }

    # all terms first, so a missing figure stops before any table
    set tables [dict create]
    foreach corner $corners {
        dict set tables $corner [list [terms_20p $values $corner] [terms_600n $values $corner]]
    }

    set verdicts {}
    set failures {}
    foreach corner $corners {
        lassign [dict get $tables $corner] low high
        print_table "$corner at 20 pA" $low
        puts "  [noise_line $values $corner]"
        puts ""
        print_table "$corner at 600 nA" $high
        puts ""

        set sum_low [total $low]
        set sum_high [total $high]
        set over [expr {$sum_low > $limit || $sum_high > $limit}]
        set figures [format "%.3f %% at 20 pA, %.3f %% at 600 nA" $sum_low $sum_high]
        if {$over && $corner in $listed} {
            lappend verdicts "$corner: $figures, over $limit %, listed in signoff/pending"
        } elseif {$over} {
            lappend verdicts "$corner: $figures, over $limit %"
            lappend failures "$corner over $limit % and not listed"
        } elseif {$corner in $listed} {
            lappend verdicts "$corner: $figures, within $limit % but listed"
            lappend failures "$corner is listed but within $limit %; remove its pending row"
        } else {
            lappend verdicts "$corner: $figures, within $limit %"
        }
    }

    foreach line $verdicts {
        puts "budget $line"
    }
    if {[llength $failures] > 0} {
        puts "budget: FAIL [join $failures {; }]"
        return 1
    }
    if {[llength $listed] > 0} {
        puts "budget: pass, listed [join $listed {, }]"
    } else {
        puts "budget: pass"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} status]} {
        puts "budget: FAIL $status"
        exit 1
    }
    exit $status
}
