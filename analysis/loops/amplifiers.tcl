set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing tables.tcl]
source [file join $here .. sizing loop.tcl]
source [file join $here figures.tcl]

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

# edits of ota_ox: its inner output o brought out, and the weak-OTA sizes
set port {{.subckt ota_ox vdd vss vset we gate bp bn vsink} {.subckt ota_ox vdd vss vset we gate bp bn vsink o}}
set mirror {{Xm3 d1 d1 vss vss sg13_hv_nmos w=12u l=8u} {Xm4 o d1 vss vss sg13_hv_nmos w=12u l=8u}}
set tail {Xmt tail bp vdd vdd sg13_hv_pmos w=5u l=20u}
set variants [list \
    design {} \
    {mirror 0.45 um} [list [lindex $mirror 0] [string map {l=8u l=0.45u} [lindex $mirror 0]] \
        [lindex $mirror 1] [string map {l=8u l=0.45u} [lindex $mirror 1]]] \
    {tail x30} [list $tail [string map {w=5u w=150u} $tail]] \
    {tail x100} [list $tail [string map {w=5u w=500u} $tail]]]

set gates {ox {0.9 1.2 1.5} red {0.9 1.3 1.7}}
set windows {ox {0.3 0.7} red {1.5 2.5}}

proc si {value digits} {
    return [format "%.${digits}g" $value]
}

proc fixed {value places} {
    if {![is_number $value]} {
        return $value
    }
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

# one run of the deck at a corner; a variant may leave a level without a balance
proc run {name process temp vdd cap edits} {
    set folder [file join $::out $name]
    file mkdir $folder
    file copy -force $::spiceinit $folder
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    foreach cell {loop_bias ota_ox ota_red} {
        set text [read_file [file join $::netlists $cell.spice]]
        if {$cell eq "ota_ox"} {
            set text [edit_netlist $text [concat $::port $edits]]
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
    foreach line [split $log "\n"] {
        if {$edits ne {} && [regexp {^Error: (measure  balance  when\(WHEN\) : out of interval|RHS "1000 \* \(balance|&offset: no such variable)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|could not find|can't find|no such variable} $line]} {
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

set offsets {}
set networks {}
set supplies {}
set weak {}
set figures {}
foreach {corner process temp vdd cap} $corners {
    set values [run $corner $process $temp $vdd $cap {}]
    foreach key {ox_offset_gate_0.9 ox_offset_gate_1.2 ox_offset_gate_1.5 ox_offset_vset_0.3 ox_offset_vset_0.7
            red_offset_gate_0.9 red_offset_gate_1.3 red_offset_gate_1.7 red_offset_vset_1.5 red_offset_vset_2.5
            ox_gm_s red_gm_s ox_rout_ohm red_rout_ohm ox_lead_ohm red_lead_ohm ox_lag_ohm red_lag_ohm cg_f c2_f
            ox_co_1k_f ox_co_10k_f ox_co_100k_f red_co_1k_f red_co_10k_f red_co_100k_f
            ox_follower_gm_s ox_follower_c_f ox_noise_v red_noise_v supply_a} {
        set value [value_of $values $key]
        lappend figures "$corner.$key = $value"
    }
    foreach channel {ox red} {
        set gm [dict get $values ${channel}_gm_s]
        set rout [dict get $values ${channel}_rout_ohm]
        set lead [dict get $values ${channel}_lead_ohm]
        set lag [dict get $values ${channel}_lag_ohm]
        set cg [dict get $values cg_f]
        set c2 [dict get $values c2_f]
        set co [dict get $values ${channel}_co_10k_f]
        set row [list $channel $corner]
        foreach level [concat [dict get $gates $channel] [dict get $windows $channel]] {
            set kind [expr {$level in [dict get $gates $channel] ? "gate" : "vset"}]
            lappend row [fixed [offset_of $values ${channel}_offset_${kind}_$level] 2]
        }
        lappend row [fixed [span_gain $values $channel [dict get $gates $channel]] 0] [si [expr {[dict get $values ${channel}_noise_v] * 1e6}] 3]
        lappend offsets $row
        lassign [output_network $rout $co [list [list $lead $cg] [list $lag $c2]]] zeros poles
        set hz {}
        foreach w [concat $zeros $poles] {
            lappend hz [si [expr {$w / (2 * $pi)}] 3]
        }
        lassign $hz zero lagzero pole lagpole copole
        lappend networks [list $channel $corner [si [expr {$gm * 1e9}] 3] [si [expr {$rout / 1e6}] 4] \
            [fixed [expr {$gm * $rout}] 0] [si [expr {$lead / 1e6}] 3] [si [expr {$lag / 1e6}] 3] \
            "[fixed [expr {[dict get $values ${channel}_co_1k_f] * 1e15}] 0] / [fixed [expr {$co * 1e15}] 0] / [fixed [expr {[dict get $values ${channel}_co_100k_f] * 1e15}] 0]" \
            $pole $zero $lagpole $lagzero $copole \
            [fixed [expr {$gm * [parallel $rout $lead]}] 1] [fixed [expr {$gm * [parallel $rout $lead $lag]}] 1]]
    }
    set follower_c [dict get $values ox_follower_c_f]
    lappend supplies [list $corner [si [expr {[dict get $values supply_a] * 1e9}] 3] \
        [si [expr {[dict get $values cg_f] * 1e12}] 4] [si [expr {[dict get $values c2_f] * 1e12}] 3] \
        [si [expr {[dict get $values ox_follower_gm_s] * 1e9}] 3] [fixed [expr {$follower_c * 1e15}] 1] \
        [si [expr {[dict get $values ox_follower_gm_s] / (2 * $pi * ($follower_c + 40e-15)) / 1e3}] 3]]
    foreach {variant edits} $variants {
        if {$variant ne "design"} {
            set values [run "$corner/[string map {{ } _} $variant]" $process $temp $vdd $cap $edits]
        }
        set row [list $corner $variant]
        foreach level {0.9 1.2 1.5} {
            lappend row [fixed [offset_of $values ox_offset_gate_$level] 2]
        }
        foreach level {0.3 0.7} {
            lappend row [fixed [offset_of $values ox_offset_vset_$level] 2]
        }
        lappend row [fixed [span_gain $values ox [dict get $gates ox]] 0] \
            [fixed [expr {[value_of $values ox_gm_s] * [value_of $values ox_rout_ohm]}] 0] \
            [si [expr {[value_of $values supply_a] * 1e9}] 3]
        lappend weak $row
    }
}
write_file [file join $out figures.txt] "[join $figures \n]\n"

puts "## Loop amplifiers\n"
puts [format_table {Channel Corner {Offset at low gate (mV)} {Offset at middle gate (mV)} {Offset at high gate (mV)} {Offset at low set point (mV)} {Offset at high set point (mV)} {Gain over the span} {Input noise, 1 Hz to 1.25 kHz (uV rms)}} $offsets]
puts "\nThe gate levels are 0.9, 1.2 and 1.5 V (ox) and 0.9, 1.3 and 1.7 V (red) at set points of 0.5 V and 2.0 V; the set points are 0.3 and 0.7 V (ox) and 1.5 and 2.5 V (red) at the middle gate.\n"
puts [format_table {Channel Corner {Gm (nS)} {Rout (MOhm)} {Gm Rout} {Lead (MOhm)} {Lag (MOhm)} {Co at 1, 10, 100 kHz (fF)} {Output pole (Hz)} {Zero (Hz)} {Lag pole (Hz)} {Lag zero (Hz)} {Co pole (Hz)} {Gain above the zero} {Gain above the lag}} $networks]
puts "\nThe poles are those of the output node on its own at Co from 10 kHz; ota_red's Co leaves out the cascode gate, which it drives.\n"
puts [format_table {Corner {Supply of loop_bias and both amplifiers (nA)} {cg (pF)} {c2 (pF)} {Follower gm (nS)} {Follower's own load (fF)} {Follower pole on 40 fF (kHz)}} $supplies]
puts "\n## Weak OTA: ota_ox with its mirror shortened or its tail widened\n"
puts [format_table {Corner Variant {Offset at 0.9 V gate (mV)} {Offset at 1.2 V (mV)} {Offset at 1.5 V (mV)} {Offset at set point 0.3 V (mV)} {Offset at 0.7 V (mV)} {Gain over the span} {Gm Rout} {Supply (nA)}} $weak]
