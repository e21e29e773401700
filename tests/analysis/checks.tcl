set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis ideal_conversion.tcl]

set work [lindex $argv 0]
file mkdir $work
set misses 0

# check NAME BODY: the body returns the line to print, or raises the miss
proc check {name body} {
    global misses
    if {[catch {uplevel 1 $body} message]} {
        puts [format "MISS  %-26s %s" $name $message]
        incr misses
    } else {
        puts [format "ok    %-26s %s" $name $message]
    }
}

# refused NAME PATTERN BODY: the body must raise an error matching PATTERN
proc refused {name pattern body} {
    global misses
    if {![catch {uplevel 1 $body} message]} {
        puts [format "MISS  %-26s accepted, returned '%s'" $name $message]
        incr misses
    } elseif {![string match $pattern $message]} {
        puts [format "MISS  %-26s wrong message '%s'" $name $message]
        incr misses
    } else {
        puts [format "ok    %-26s %s" $name $message]
    }
}

proc near {value expected tolerance what} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

# clock rule over one interval, S sampled at its ends and 15 points inside
proc interval_product {name start end} {
    set worst 0.0
    for {set i 0} {$i <= 16} {incr i} {
        set t [expr {$start + ($end - $start) * $i / 16.0}]
        set worst [expr {max($worst, [sensitivity $name $t])}]
    }
    return [expr {($end - $start) * $worst}]
}

# intervals that start after 1 us and before the knee, with their P S
proc rule_products {name times} {
    global ramp_start ramp_knee ramp_rounding
    set products {}
    foreach start [lrange $times 0 end-1] end [lrange $times 1 end] {
        if {$start > $ramp_start + $ramp_rounding && $start < $ramp_knee - $ramp_rounding} {
            lappend products $start [interval_product $name $start $end]
        }
    }
    return $products
}

proc rule_summary {products} {
    global clock_limit
    set worst 0.0
    set failures 0
    set first {}
    foreach {start product} $products {
        if {$product >= $clock_limit} {
            incr failures
            if {$first eq ""} {
                set first $start
            }
        }
        if {$product > $worst} {
            set worst $product
            set where $start
        }
    }
    return [list $failures [expr {[llength $products] / 2}] $worst $where $first]
}

proc scaled_times {times factor} {
    global ramp_start ramp_rounding
    set scaled {}
    set previous {}
    foreach t $times {
        if {$t <= $ramp_start + $ramp_rounding} {
            lappend scaled $t
        } else {
            lappend scaled [expr {[lindex $scaled end] + $factor * ($t - $previous)}]
        }
        set previous $t
    }
    return $scaled
}

proc period_at {times t} {
    foreach start [lrange $times 0 end-1] end [lrange $times 1 end] {
        if {$start < $t && $t <= $end} {
            return [expr {$end - $start}]
        }
    }
    error "no clock period holds [expr {$t * 1e6}] us"
}

proc early_error {times current} {
    global nominal_capacitance
    set crossing [expr {$nominal_capacitance * 1.0 / $current}]
    return [expr {[period_at $times $crossing] / $crossing}]
}

proc read_pwl {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^\+ ([0-9.]+)u (-?[0-9.]+)$} $line -> t v]} {
            lappend points [expr {$t * 1e-6}] $v
        } elseif {[string match "+*" $line] && ![string match "+ )*" $line]} {
            error "$path: cannot parse '$line'"
        }
    }
    return $points
}

proc pwl_value {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t0 <= $t && $t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc pwl_crossing {points level} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "the ramp never reaches $level V"
}

proc midpoint_error {name points} {
    set worst 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set t [expr {($t0 + $t1) / 2}]
        set worst [expr {max($worst, abs(($v0 + $v1) / 2 - [ramp_voltage $name $t]))}]
    }
    return $worst
}

# part whose capacitance is middle at code 15, calibrated at another code
proc trim_part {name middle code} {
    global calibration_current trim_step trim_middle
    set capacitance [expr {$middle * (1 + $trim_step * ($code - $trim_middle))}]
    set t [crossing_time $name $calibration_current $capacitance]
    return [trim_code [calibrated_capacitance $name $t] $code]
}

# capacitance at code 15 for which 200 fF needs the given code
proc middle_for {wanted} {
    global nominal_capacitance trim_step trim_middle
    return [expr {$nominal_capacitance / (1 + $trim_step * ($wanted - $trim_middle))}]
}

set ox_times [edge_times [clock_edges ox]]
set red_times [edge_times [clock_edges red]]

# clock table
check clock_rule {
    lassign [rule_summary [rule_products ox $ox_times]] failures count worst where
    if {$failures > 0} {
        error "$failures of $count intervals at 1 % or above"
    }
    format "%d intervals from 1.01 us to 760.8 us, worst P S %.4f %% at %.2f us" \
        $count [expr {$worst * 100}] [expr {$where * 1e6}]
}
check clock_rule_red {
    lassign [rule_summary [rule_products red $red_times]] failures count worst where
    if {$failures > 0} {
        error "$failures of $count intervals at 1 % or above"
    }
    format "%d intervals, worst P S %.4f %% at %.2f us" $count [expr {$worst * 100}] [expr {$where * 1e6}]
}
check clock_rule_scaled {
    lassign [rule_summary [rule_products ox [scaled_times $ox_times 1.05]]] failures count worst where first
    if {$failures == 0} {
        error "periods scaled by 1.05 still meet the rule"
    }
    format "periods scaled by 1.05 fail: %d of %d intervals from %.2f us on, worst %.2f %% at %.2f us" \
        $failures $count [expr {$first * 1e6}] [expr {$worst * 100}] [expr {$where * 1e6}]
}
check clock_floor_at_1us {
    set product [interval_product ox 1e-6 1.01e-6]
    near $product 0.01 1e-12 "P S from 1.00 us to 1.01 us"
    format "the interval from 1.00 us holds P S = %.6f %%, the 10 ns floor" [expr {$product * 100}]
}
check clock_largest {
    set shorter 0
    foreach start [lrange $ox_times 0 end-1] end [lrange $ox_times 1 end] {
        if {$start <= $ramp_start + $ramp_rounding || $start >= $ramp_knee - $ramp_rounding} {
            continue
        }
        set doubled [expr {$start + 2 * ($end - $start)}]
        if {$doubled <= $ramp_knee + $ramp_rounding
                && [interval_product ox $start $doubled] < $clock_limit} {
            incr shorter
        }
    }
    if {$shorter > 0} {
        error "$shorter periods could be doubled within the rule"
    }
    format "no period of the rule can be doubled"
}
check clock_periods {
    set odd {}
    foreach start [lrange $ox_times 0 end-1] end [lrange $ox_times 1 end] {
        set ticks [expr {round(($end - $start) / $clock_tick)}]
        if {$start >= $ramp_knee - $ramp_rounding} {
            if {$ticks != $clock_late_period} {
                lappend odd [expr {$start * 1e6}]
            }
        } elseif {($ticks & ($ticks - 1)) != 0 && abs($end - $ramp_knee) > $ramp_rounding} {
            lappend odd [expr {$start * 1e6}]
        }
    }
    if {[llength $odd] > 0} {
        error "periods not 10 ns x 2^k (or 100 ns past the knee) at [lrange $odd 0 4] us"
    }
    set knee [lsearch -exact [lmap t $ox_times {expr {abs($t - $ramp_knee) < $ramp_rounding}}] 1]
    if {$knee < 0} {
        error "no edge at 760.8 us"
    }
    format "10 ns x 2^k to the knee, last period shortened to %.0f ns to end on it, 100 ns after" \
        [expr {($ramp_knee - [lindex $ox_times $knee-1]) * 1e9}]
}
check clock_counts {
    set before 0
    set after 0
    foreach t $ox_times {
        if {$t <= $ramp_start + $ramp_rounding} {
            incr before
        } elseif {$t > $ramp_knee + $ramp_rounding} {
            incr after
        }
    }
    set total [llength $ox_times]
    if {$ox_times ne $red_times} {
        error "the ox and red tables differ"
    }
    if {$total != 1660 || $before != 100 || $after != 142} {
        error "$total edges, $before to 1 us, $after past the knee; the manual gives 1660, 100 and 142"
    }
    near [lindex $ox_times end] 775e-6 1e-15 "last edge"
    format "%d edges for ox and red alike, %d to 1 us, %d past 760.8 us, last at 775 us" \
        $total $before $after
}

# error of the 10 ns floor before 1 us
check early_600n {
    set error [early_error $ox_times 600e-9]
    if {$error > 0.03 * (1 + 1e-9)} {
        error [format "P/t is %.4f %%, above 3 %%" [expr {$error * 100}]]
    }
    format "P/t = %.4f %% at 0.333 us, against 3 %%" [expr {$error * 100}]
}
check early_just_past_600n {
    set error [early_error $ox_times 610e-9]
    if {$error <= 0.03} {
        error [format "610 nA gives %.4f %%, not above 3 %%" [expr {$error * 100}]]
    }
    format "610 nA gives P/t = %.4f %%, above 3 %%" [expr {$error * 100}]
}
check early_200n {
    set error [early_error $ox_times 200e-9]
    if {$error > 0.01 * (1 + 1e-9)} {
        error [format "P/t is %.4f %%, above 1 %%" [expr {$error * 100}]]
    }
    format "P/t = %.4f %% at 1 us, against 1 %%" [expr {$error * 100}]
}
check early_just_past_200n {
    set error [early_error $ox_times 205e-9]
    if {$error <= 0.01} {
        error [format "205 nA gives %.4f %%, not above 1 %%" [expr {$error * 100}]]
    }
    format "205 nA gives P/t = %.4f %%, above 1 %%" [expr {$error * 100}]
}
check clock_pwl {
    set path [file join $work clock_ox.inc]
    write_clock ox $path
    set channel [open $path r]
    set rises {}
    set previous -1.0
    set pairs 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^\+ ([0-9.]+)u (0|\{vdd\}) ([0-9.]+)u (0|\{vdd\})$} $line -> t0 v0 t1 v1]} {
            if {$t0 <= $previous || $t1 <= $t0 || $v0 eq $v1} {
                error "times not increasing or no level change at '$line'"
            }
            if {$v1 ne "0"} {
                lappend rises [expr {($t0 + $t1) / 2 * 1e-6}]
            }
            set previous $t1
            incr pairs
        } elseif {[string match "+*" $line] && $line ni {"+ 0 0" "+ ) td=0.000000u"}} {
            error "cannot parse '$line'"
        }
    }
    close $channel
    if {[llength $rises] != [llength $ox_times]} {
        error "[llength $rises] rising edges against [llength $ox_times] in the table"
    }
    foreach rise $rises t $ox_times {
        near $rise $t 1e-12 "rising edge"
    }
    format "%d edges as point pairs, times increasing, rising edges on the table" $pairs
}
refused clock_unknown_ramp "unknown ramp 'blue'*" {clock_edges blue}

# reference ramps, read back from the written files
foreach name {ox red} {
    write_ramp $name [file join $work ramp_$name.inc]
    set points($name) [read_pwl [file join $work ramp_$name.inc]]
}
check ramp_first_point {
    foreach name {ox red} level {1.0 1.2} {
        near [lindex $points($name) 0] 0.0 0 "$name first time"
        near [lindex $points($name) 1] $level 1e-9 "$name first value"
        near [pwl_value $points($name) 1e-6] $level 1e-9 "$name value at 1 us"
    }
    format "1.0 V and 1.2 V at 0 and at 1 us"
}
check ramp_last_point {
    foreach name {ox red} level {2.02 0.18} {
        near [lindex $points($name) end-1] 767.8e-6 1e-15 "$name last time"
        near [lindex $points($name) end] $level 1e-9 "$name last value"
        near [ramp_voltage $name 800e-6] $level 0 "$name held value"
    }
    format "2.02 V and 0.18 V at 767.8 us, held after"
}
check ramp_crossing {
    set expected [expr {1e-6 + sqrt(0.925 / $ramp_curvature)}]
    foreach name {ox red} level {1.925 0.275} {
        set t [pwl_crossing $points($name) $level]
        near $t $expected 1e-9 "$name crossing of $level V"
        near [expr {round($t * 1e7) / 1e7}] 750.8e-6 1e-12 "$name crossing to 0.1 us"
    }
    format "1.925 V and 0.275 V at %.3f us" [expr {[pwl_crossing $points(ox) 1.925] * 1e6}]
}
check ramp_knee {
    foreach name {ox red} level {1.95 0.25} {
        set index [lsearch -real -exact $points($name) $ramp_knee]
        if {$index < 0} {
            error "$name has no point at 760.8 us"
        }
        set value [lindex $points($name) $index+1]
        near $value [quadratic $name $ramp_knee] 1e-9 "$name knee value"
        near $value $level 100e-6 "$name knee value"
    }
    format "points at 760.8 us on the quadratic, %.6f V and %.6f V, straight after at %.4f mV/us" \
        [quadratic ox $ramp_knee] [quadratic red $ramp_knee] [expr {[ramp_slope ox 761e-6] * 1e-3}]
}
check ramp_midpoints {
    set worst [expr {max([midpoint_error ox $points(ox)], [midpoint_error red $points(red)])}]
    if {$worst > $ramp_pwl_error} {
        error [format "%.3f uV from the formula" [expr {$worst * 1e6}]]
    }
    format "worst midpoint %.3f uV from the formula, against %.0f uV" [expr {$worst * 1e6}] \
        [expr {$ramp_pwl_error * 1e6}]
}
check ramp_one_segment_fewer {
    set path [file join $work ramp_fewer.inc]
    write_ramp ox $path 0 [expr {[ramp_segments $ramp_pwl_error] - 1}]
    set worst [midpoint_error ox [read_pwl $path]]
    if {$worst <= $ramp_pwl_error} {
        error [format "one segment fewer still within, %.3f uV" [expr {$worst * 1e6}]]
    }
    format "one segment fewer is %.3f uV off" [expr {$worst * 1e6}]
}
refused ramp_unknown "unknown ramp 'blue'*" {ramp_voltage blue 1e-6}

# recovered current
check recover_2n {
    foreach name {ox red} {
        set t [crossing_time $name 2e-9 $nominal_capacitance]
        near [recovered_current $name $t] 2e-9 1e-17 "$name current"
    }
    format "the 2 nA crossing at %.3f us reads 2 nA on both channels" \
        [expr {[crossing_time ox 2e-9 $nominal_capacitance] * 1e6}]
}
check recover_start_level {
    foreach name {ox red} {
        set t [expr {$ramp_knee + ($ramp_end - $ramp_knee) * abs([ramp_setting $name capacitor] \
            - [quadratic $name $ramp_knee]) / abs([ramp_setting $name end] - [quadratic $name $ramp_knee])}]
        set before [recovered_current $name [expr {$t - 1e-9}]]
        set after [recovered_current $name [expr {$t + 1e-9}]]
        if {$before <= 0 || $after != 0} {
            error "$name reads $before A 1 ns before and $after A 1 ns after [expr {$t * 1e6}] us"
        }
    }
    format "%.3g A 1 ns before %.3f us, 0 A (below range) 1 ns after" $before [expr {$t * 1e6}]
}
refused recover_zero_time "decision time must be above zero" {recovered_current ox 0}
refused recover_unknown "unknown ramp 'blue'*" {recovered_current blue 1e-6}

# trim code
check trim_nominal {
    set result [trim_part ox 200e-15 15]
    if {[dict get $result code] != 15 || [dict get $result clamped]} {
        error "code [dict get $result code]"
    }
    format "200 fF at code 15 keeps code 15"
}
check trim_above_then_below {
    set above [trim_part ox 210e-15 15]
    set below [trim_part ox 190e-15 15]
    if {[dict get $above code] != 10 || [dict get $below code] != 21} {
        error "codes [dict get $above code] and [dict get $below code], expected 10 and 21"
    }
    format "210 fF gives code 10, 190 fF code 21"
}
check trim_below_then_above {
    set below [trim_part red 190e-15 15]
    set above [trim_part red 210e-15 15]
    if {[dict get $above code] != 10 || [dict get $below code] != 21} {
        error "codes [dict get $above code] and [dict get $below code], expected 10 and 21"
    }
    format "190 fF gives code 21, 210 fF code 10"
}
check trim_calibration_code {
    set codes {}
    foreach code {0 7 24 31} {
        lappend codes [dict get [trim_part ox 205e-15 $code] code]
    }
    if {[llength [lsort -unique $codes]] != 1} {
        error "a 205 fF part calibrated at codes 0, 7, 24 and 31 gives $codes"
    }
    format "a 205 fF part gives code %d from calibrations at codes 0, 7, 24 and 31" [lindex $codes 0]
}
foreach {name wanted code clamped} {
    trim_inside_low -0.4 0 0
    trim_past_low -0.6 0 1
    trim_inside_high 31.4 31 0
    trim_past_high 31.6 31 1
} {
    check $name {
        set result [trim_part ox [middle_for $wanted] 15]
        near [dict get $result wanted] $wanted 1e-6 "wanted code"
        if {[dict get $result code] != $code || [dict get $result clamped] != $clamped} {
            error "code [dict get $result code], clamped [dict get $result clamped]"
        }
        format "wanted %.2f gives code %d%s" [dict get $result wanted] $code \
            [expr {$clamped ? ", clamped" : ""}]
    }
}
refused trim_zero_time "calibration time must be above zero" {calibrated_capacitance ox 0}
refused trim_late_time "calibration decided at 770.000 us, after*" {calibrated_capacitance ox 770e-6}
refused trim_code_high "trim code '32'*" {trim_code 200e-15 32}
refused trim_code_garbled "trim code '15a'*" {trim_code 200e-15 15a}
refused trim_step_zero "trim step 0*" {trim_code 200e-15 15 0}
refused trim_step_large "trim step 0.07*" {trim_code 200e-15 15 0.07}

# numbers
check number_forms {
    foreach {text value} {98.4u 98.4e-6 1e-6 1e-6 .5 0.5 2 2.0 20n 20e-9 -3 -3.0} {
        near [read_number $text test] $value [expr {abs($value) * 1e-12}] "'$text'"
    }
    format "98.4u, 1e-6, .5, 2, 20n and -3 read"
}
foreach text {1o.0u NaN Inf 0x10 { 1} 1e 1uu {} 1meg} {
    set label [string map {{ } blank} $text]
    if {$label eq ""} {
        set label empty
    }
    refused number_$label "*is not a number" {read_number $text test}
}

if {$misses > 0} {
    puts "analysis checks: $misses missed"
    exit 1
}
exit 0
