set pi [expr {acos(-1.0)}]

# numbers above zero, or at or above zero where zero is allowed
proc check_values {what names values {zero_allowed {}}} {
    foreach name $names value $values {
        if {![is_number $value]} {
            error "$what: $name is not a number: $value"
        }
        if {$value < 0 || ($value == 0 && $name ni $zero_allowed)} {
            error "$what: $name must be above zero: $value"
        }
    }
}

# n(s) of z(s) = d(s) / n(s) at s = -sigma, d(s) the product of (1 + s tau) of the branches
proc network_numerator {rout co branches sigma} {
    set sum [expr {1.0 / $rout - $sigma * $co}]
    foreach branch $branches {
        lassign $branch r c
        set sum [expr {$sum * (1.0 - $sigma * $r * $c)}]
    }
    set k 0
    foreach branch $branches {
        lassign $branch r c
        set term [expr {-$sigma * $c}]
        set j 0
        foreach other $branches {
            if {$j != $k} {
                lassign $other rj cj
                set term [expr {$term * (1.0 - $sigma * $rj * $cj)}]
            }
            incr j
        }
        set sum [expr {$sum + $term}]
        incr k
    }
    return $sum
}

# root of the numerator between a and b, which it brackets, by bisection in log
proc network_root {rout co branches a b} {
    set na [network_numerator $rout $co $branches $a]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($a * $b)}]
        set nm [network_numerator $rout $co $branches $middle]
        if {$na * $nm <= 0} {
            set b $middle
        } else {
            set a $middle
            set na $nm
        }
        if {$b / $a - 1.0 < 1e-12} {
            break
        }
    }
    return [expr {sqrt($a * $b)}]
}

# output node: rout in parallel with co and with each branch {r c}, r in series with c;
# zeros and poles in rad/s, real and interlaced as in any RC impedance
proc output_network {rout co branches} {
    check_values "output network" {rout co} [list $rout $co] co
    set series {}
    foreach branch $branches {
        if {[llength $branch] != 2} {
            error "output network: branch '$branch' is not a resistor and a capacitor"
        }
        lassign $branch r c
        check_values "output network" {r c} [list $r $c] {r c}
        if {$c == 0} {
            continue
        } elseif {$r == 0} {
            set co [expr {$co + $c}]
        } else {
            lappend series [list $r $c]
        }
    }
    if {$co == 0 && [llength $series] == 0} {
        error "output network without a capacitor"
    }
    set zeros {}
    foreach branch $series {
        lassign $branch r c
        lappend zeros [expr {1.0 / ($r * $c)}]
    }
    set zeros [lsort -real $zeros]
    set poles {}
    set low [expr {1e-9 * min(1.0 / $rout / max($co, 1e-300), [lindex [concat $zeros 1e300] 0])}]
    foreach zero $zeros {
        if {$zero <= $low} {
            lappend poles $zero
        } else {
            lappend poles [network_root $rout $co $series $low $zero]
        }
        set low $zero
    }
    if {$co > 0} {
        set high [expr {2.0 * $low}]
        set start [network_numerator $rout $co $series $low]
        while {$start * [network_numerator $rout $co $series $high] > 0} {
            set high [expr {2.0 * $high}]
        }
        lappend poles [network_root $rout $co $series $low $high]
    }
    return [list $zeros $poles]
}

# loop gain of one channel as dc gain, zeros and poles in rad/s, the electrode pole last;
# amplifier: gm rout lead cg lag c2 co, and follower_gm follower_c where a follower drives
# the cascode gate; cascode: gm gt cgg at the electrode current
proc loop_gain {amplifier cascode cdl rs} {
    foreach name {gm rout lead cg lag c2 co} {
        if {![dict exists $amplifier $name]} {
            error "amplifier without $name"
        }
    }
    foreach name {gm gt cgg} {
        if {![dict exists $cascode $name]} {
            error "cascode without $name"
        }
    }
    dict with amplifier {}
    check_values amplifier {gm rout} [list $gm $rout]
    check_values cascode {gm gt cgg} [list [dict get $cascode gm] [dict get $cascode gt] [dict get $cascode cgg]] cgg
    check_values electrode {cdl rs} [list $cdl $rs] rs
    set cgg [dict get $cascode cgg]
    set follower [dict exists $amplifier follower_gm]
    if {$follower} {
        check_values follower {follower_gm follower_c} [list [dict get $amplifier follower_gm] [dict get $amplifier follower_c]] follower_c
    } else {
        set co [expr {$co + $cgg}]
    }
    lassign [output_network $rout $co [list [list $lead $cg] [list $lag $c2]]] zeros poles
    if {$follower} {
        lappend poles [expr {[dict get $amplifier follower_gm] / ([dict get $amplifier follower_c] + $cgg)}]
    }
    set gt [dict get $cascode gt]
    lappend poles [expr {$gt / ($cdl * (1.0 + $gt * $rs))}]
    if {$rs > 0} {
        lappend zeros [expr {1.0 / ($rs * $cdl)}]
    }
    return [list [expr {$gm * $rout * [dict get $cascode gm] / $gt}] $zeros $poles]
}

# cascode at one electrode current from its gate sweep: gate, gm, gm + gmb + gds (gmb only
# where the body is not on the source, the oxidation nmos), gds, cgg and the drain currents
proc cascode_point {table channel current} {
    if {$channel ni {ox red}} {
        error "no channel $channel"
    }
    set sweep [dict get $table v-sweep]
    set gate [at_level $sweep [dict get $table electrode] $current]
    foreach name {gm gmb gds cgg start small end} {
        set $name [value_at $sweep [dict get $table $name] $gate]
    }
    set gt [expr {$channel eq "ox" ? $gm + $gmb + $gds : $gm + $gds}]
    return [dict create gate $gate gm $gm gt $gt gds $gds cgg $cgg start $start small $small end $end]
}

proc gain_magnitude {loop w} {
    lassign $loop gain zeros poles
    set magnitude $gain
    foreach z $zeros {
        set magnitude [expr {$magnitude * hypot(1.0, $w / $z)}]
    }
    foreach p $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $w / $p)}]
    }
    return $magnitude
}

proc gain_phase {loop w} {
    lassign $loop gain zeros poles
    set phase 0.0
    foreach z $zeros {
        set phase [expr {$phase + atan($w / $z)}]
    }
    foreach p $poles {
        set phase [expr {$phase - atan($w / $p)}]
    }
    return [expr {$phase * 180.0 / $::pi}]
}

# least margin over every unity crossing, and the frequency in Hz where it falls
proc phase_margin {loop} {
    lassign $loop gain zeros poles
    set corners [concat $zeros $poles]
    if {[llength $poles] == 0} {
        error "loop without poles"
    }
    set low [expr {1e-3 * [tcl::mathfunc::min {*}$corners]}]
    set high [expr {1e3 * [tcl::mathfunc::max {*}$corners]}]
    if {[gain_magnitude $loop $low] <= 1.0} {
        error "loop gain below one at the lowest frequency"
    }
    set steps [expr {int(ceil(100 * log10($high / $low)))}]
    set crossings {}
    set w0 $low
    set m0 [gain_magnitude $loop $w0]
    for {set i 1} {$i <= $steps} {incr i} {
        set w1 [expr {$low * pow(10.0, $i / 100.0)}]
        set m1 [gain_magnitude $loop $w1]
        if {($m0 - 1.0) * ($m1 - 1.0) <= 0} {
            set a $w0
            set b $w1
            for {set j 0} {$j < 60} {incr j} {
                set middle [expr {sqrt($a * $b)}]
                if {([gain_magnitude $loop $a] - 1.0) * ([gain_magnitude $loop $middle] - 1.0) <= 0} {
                    set b $middle
                } else {
                    set a $middle
                }
            }
            set w [expr {sqrt($a * $b)}]
            lappend crossings [expr {$w / (2 * $::pi)}] [expr {180.0 + [gain_phase $loop $w]}]
        }
        set w0 $w1
        set m0 $m1
    }
    if {[llength $crossings] == 0} {
        error "no unity crossing"
    }
    lassign [least $crossings] frequency margin
    return [list $margin $frequency]
}

# cascode current noise per volt at the OTA input, closed loop
proc noise_transfer {loop cdl rs w} {
    set magnitude [gain_magnitude $loop $w]
    set phase [expr {[gain_phase $loop $w] * $::pi / 180.0}]
    set real [expr {1.0 + $magnitude * cos($phase)}]
    set imaginary [expr {$magnitude * sin($phase)}]
    set impedance [expr {hypot($rs, 1.0 / ($w * $cdl))}]
    return [expr {$magnitude / hypot($real, $imaginary) / $impedance}]
}

# spectrum in V/sqrt(Hz), log-log between its points
proc spectrum_at {frequencies densities f} {
    if {$f < [lindex $frequencies 0] * 0.999999 || $f > [lindex $frequencies end] * 1.000001} {
        error "$f Hz outside the noise spectrum"
    }
    set logs {}
    foreach value $densities {
        lappend logs [expr {log($value)}]
    }
    set logf {}
    foreach value $frequencies {
        lappend logf [expr {log($value)}]
    }
    set f [expr {min(max($f, [lindex $frequencies 0]), [lindex $frequencies end])}]
    return [expr {exp([value_at $logf $logs [expr {log($f)}]])}]
}

# rms voltage of the spectrum from flow to fhigh
proc voltage_noise {frequencies densities flow fhigh} {
    set points [expr {int(ceil(200 * log10($fhigh / $flow)))}]
    set sum 0.0
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$flow * pow($fhigh / $flow, double($i) / $points)}]
        set power [expr {pow([spectrum_at $frequencies $densities $f], 2)}]
        if {$i > 0} {
            set sum [expr {$sum + 0.5 * ($power + $p0) * ($f - $f0)}]
        }
        set f0 $f
        set p0 $power
    }
    return [expr {sqrt($sum)}]
}

# rms current from flow to fhigh; window is the conversion time (sinc squared) or 0 for a plain band
proc current_noise {loop cdl rs frequencies densities flow fhigh window} {
    set points [expr {int(ceil(200 * log10($fhigh / $flow)))}]
    set sum 0.0
    set previous {}
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$flow * pow($fhigh / $flow, double($i) / $points)}]
        set density [expr {[spectrum_at $frequencies $densities $f] * [noise_transfer $loop $cdl $rs [expr {2 * $::pi * $f}]]}]
        set power [expr {$density * $density}]
        if {$window > 0} {
            set x [expr {$::pi * $f * $window}]
            set power [expr {$power * pow(sin($x) / $x, 2)}]
        }
        if {$previous ne {}} {
            lassign $previous f0 p0
            set sum [expr {$sum + 0.5 * ($power + $p0) * ($f - $f0)}]
        }
        set previous [list $f $power]
    }
    return [expr {sqrt($sum)}]
}
