set pi [expr {acos(-1.0)}]

# output network of the OTA: rout in parallel with the lead (r in series with cf) and the cascode gate
proc output_network {rout r cf cgg} {
    if {$rout <= 0 || $cf <= 0 || $r < 0 || $cgg < 0} {
        error "output network needs rout and cf above zero and no negative r or cgg"
    }
    if {$r == 0} {
        return [list {} [list [expr {1.0 / ($rout * ($cf + $cgg))}]]]
    }
    set b [expr {$r * $cf + $rout * $cf + $rout * $cgg}]
    set a [expr {$rout * $r * $cf * $cgg}]
    set zero [expr {1.0 / ($r * $cf)}]
    if {$a == 0} {
        return [list [list $zero] [list [expr {1.0 / $b}]]]
    }
    set root [expr {sqrt($b * $b - 4.0 * $a)}]
    return [list [list $zero] [list [expr {($b - $root) / (2.0 * $a)}] [expr {($b + $root) / (2.0 * $a)}]]]
}

# loop gain of one channel as dc gain, zeros and poles in rad/s
proc loop_gain {gm_ota rout r cf cgg gm gt cdl rs} {
    lassign [output_network $rout $r $cf $cgg] zeros poles
    lappend poles [expr {1.0 / ($cdl * ($rs + 1.0 / $gt))}]
    if {$rs > 0} {
        lappend zeros [expr {1.0 / ($rs * $cdl)}]
    }
    return [list [expr {$gm_ota * $rout * $gm / $gt}] $zeros $poles]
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
