set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing tables.tcl]
source [file join $here .. sizing loop.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh amplifiers.tcl NETLIST_FOLDER BUILD_FOLDER"
    exit 2
}
lassign $argv netlists out
set netlists [file normalize $netlists]
set out [file normalize $out]
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set env(OMP_NUM_THREADS) 1
set env(PDK) ihp-sg13g2

set corners {typical tt 37 3.3 typ slow_cold ss 0 3.0 wcs fast_hot ff 85 3.6 bcs}
set tail {Xmt tail bp vdd vdd sg13_hv_pmos w=3u l=20u}

proc si {value digits} {
    return [format "%.${digits}g" $value]
}

proc fixed {value places} {
    return [format "%.${places}f" $value]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# one run of the deck at a corner, with the oxidation tail widened by factor
proc run {name process temp vdd cap factor} {
    set folder [file join $::out $name]
    file mkdir $folder
    file copy -force $::spiceinit $folder
    foreach cell {loop_bias ota_ox ota_red} {
        set text [read_file [file join $::netlists $cell.spice]]
        if {$cell eq "ota_ox"} {
            if {[string first $::tail $text] < 0} {
                error "no line '$::tail' in $cell.spice"
            }
            set wide [format "w=%gu" [expr {3.0 * $factor}]]
            set text [string map [list $::tail [string map [list w=3u $wide] $::tail]] $text]
        }
        write_file [file join $folder $cell.spice] $text
    }
    set text [corner_deck [read_file [file join $::here amplifier.sp]] $process $temp $vdd]
    if {[regsub {(?n)^\.lib cornerCAP\.lib cap_typ$} $text ".lib cornerCAP.lib cap_$cap" text] != 1} {
        error "amplifier.sp holds no cap_typ line"
    }
    write_file [file join $folder amplifier.sp] $text
    if {[catch {exec sh -c "cd '$folder' && ngspice -b amplifier.sp > amplifier.log 2>&1"} message]} {
        error "ngspice failed on $folder/amplifier.sp: $message"
    }
    set log [read_file [file join $folder amplifier.log]]
    # a widened tail may leave no balance in the sweep, which its table shows
    foreach line [split $log "\n"] {
        if {$factor != 1 && [regexp {^Error: (measure  balance  when\(WHEN\) : out of interval|RHS "1000 \* \(balance|&offset: no such variable)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|could not find|can't find} $line]} {
            error "$folder/amplifier.log: $line"
        }
    }
    set values [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^([a-z_0-9.]+) = (\S+)\s*$} $line -> key field] && [is_number $field]} {
            dict set values $key $field
        }
    }
    return $values
}

# gain over the gate span from the balance at its ends, or none without a balance
proc span_gain {values channel low high} {
    set keys [list ${channel}_balance_$low ${channel}_balance_$high]
    foreach key $keys {
        if {![dict exists $values $key]} {
            return none
        }
    }
    set change [expr {[dict get $values [lindex $keys 0]] - [dict get $values [lindex $keys 1]]}]
    if {$change <= 0} {
        return none
    }
    return [expr {1000.0 * ($high - $low) / $change}]
}

set design {}
set faults {}
foreach {corner process temp vdd cap} $corners {
    set values [run $corner $process $temp $vdd $cap 1]
    foreach key {ox_balance_0.9 ox_balance_1.2 ox_balance_1.5 red_balance_0.9 red_balance_1.3 red_balance_1.7
            ox_lead_ohm red_lead_ohm ox_rout_ohm red_rout_ohm ox_gm_s red_gm_s gate_capacitor_f
            ox_noise_v red_noise_v supply_a} {
        value_of $values $key
    }
    foreach {channel low middle high} {ox 0.9 1.2 1.5 red 0.9 1.3 1.7} {
        set gm [dict get $values ${channel}_gm_s]
        set rout [dict get $values ${channel}_rout_ohm]
        set lead [dict get $values ${channel}_lead_ohm]
        lappend design [list $channel $corner \
            [fixed [dict get $values ${channel}_balance_$low] 2] \
            [fixed [dict get $values ${channel}_balance_$middle] 2] \
            [fixed [dict get $values ${channel}_balance_$high] 2] \
            [fixed [span_gain $values $channel $low $high] 0] \
            [si [expr {$gm * 1e9}] 3] [si [expr {$rout / 1e6}] 3] [fixed [expr {$gm * $rout}] 0] \
            [si [expr {$lead / 1e6}] 3] [fixed [expr {$rout / $lead}] 2] [fixed [expr {$gm * $lead}] 1] \
            [si [expr {[dict get $values ${channel}_noise_v] * 1e6}] 3]]
    }
    if {$corner eq "typical"} {
        set hand [list [dict get $values ox_gm_s] [dict get $values ox_rout_ohm] [dict get $values ox_lead_ohm] \
            [dict get $values gate_capacitor_f]]
    }
    lappend supplies [list $corner [si [expr {[dict get $values supply_a] * 1e9}] 3] \
        [si [expr {[dict get $values gate_capacitor_f] * 1e12}] 4]]
    set row [list $corner]
    foreach factor {1 3 10 30} {
        set values [run $corner/tail$factor $process $temp $vdd $cap $factor]
        set gain [span_gain $values ox 0.9 1.5]
        lappend row [expr {$gain eq "none" ? "no balance" : [fixed $gain 0]}]
    }
    lappend faults $row
}

puts "## Loop amplifiers\n"
puts [format_table {Channel Corner {Offset at low gate (mV)} {Offset at middle (mV)} {Offset at high gate (mV)} {Gain over the span} {Gm (nS)} {Rout (MOhm)} {Gm Rout} {Lead resistor (MOhm)} {Rout over lead} {Gain above the zero} {Input noise, 1 Hz to 1.25 kHz (uV rms)}} $design]
puts "\nThe gate levels are 0.9, 1.2 and 1.5 V (ox) and 0.9, 1.3 and 1.7 V (red).\n"
puts [format_table {Corner {Supply of loop_bias and both amplifiers (nA)} {Gate capacitor (pF)}} $supplies]
# oxidation loop at 20 nA on 100 nF and 100 Ohm, typical: the cascode's gm, gm + gmb + gds
# and gate capacitance from the cascode table of doc/sizing.md (gm/Id 21.1, G 0.787, 35.8 fF)
lassign $hand gm rout lead cg
set loop [loop_gain $gm $rout $lead $cg 35.8e-15 [expr {21.1 * 20e-9}] [expr {21.1 * 20e-9 / 0.787}] 1e-7 100]
lassign [phase_margin $loop] margin crossing
puts [format "\nHand phase margin of the oxidation loop at 20 nA, 100 nF and 100 Ohm, typical: %.1f degrees at %.3g Hz" $margin $crossing]
puts "\n## Oxidation amplifier with its tail widened\n"
puts [format_table {Corner {x1} {x3} {x10} {x30}} $faults]
