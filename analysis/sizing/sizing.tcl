set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here loop.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing.tcl BUILD_FOLDER"
    exit 2
}
set out [file normalize [lindex $argv 0]]
if {![file readable [file join $out .spiceinit]]} {
    puts stderr "no .spiceinit in $out"
    exit 1
}
set env(OMP_NUM_THREADS) 1
set env(PDK) ihp-sg13g2

set corners {typical tt 37 3.3 slow_cold ss 0 3.0 fast_hot ff 85 3.6}
set runs {}

proc deck_text {name} {
    set handle [open [file join $::here $name.sp]]
    set text [read $handle]
    close $handle
    return $text
}

# one ngspice run in its own folder; any error message voids it
proc run_deck {folder name text} {
    set folder [file join $::out $folder]
    file mkdir $folder
    file copy -force [file join $::out .spiceinit] [file join $::here ota_devices.spice] $folder
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $folder/$name.sp: $message"
    }
    lappend ::runs $folder/$name [expr {[clock milliseconds] - $start}]
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter|could not find|can't find|not found} $line]} {
            error "$folder/$name.log: $line"
        }
    }
    return [list $folder $log]
}

proc si {value digits} {
    return [format "%.${digits}g" $value]
}

proc fixed {value places} {
    return [format "%.${places}f" $value]
}

set currents {2e-11 2e-10 2e-9 2e-8 2e-7 6e-7}
set names {1e-12 {1 pA} 2e-11 {20 pA} 2e-10 {200 pA} 2e-9 {2 nA} 2e-8 {20 nA} 2e-7 {200 nA} 6e-7 {600 nA}}

# cascodes
set sources {ox 0.5 red 2.0}
foreach {corner process temp vdd} $corners {
    lassign [run_deck $corner/cascode cascode [corner_deck [deck_text cascode] $process $temp $vdd]] folder
    foreach channel {ox red} {
        set table [read_columns [file join $folder cascode_$channel.txt]]
        dict set cascode $corner $channel $table
    }
}

proc cascode_at {corner channel current} {
    return [cascode_point [dict get $::cascode $corner $channel] $channel $current]
}

puts "## Cascodes\n"
foreach channel {ox red} {
    set rows {}
    foreach {corner process temp vdd} $corners {
        foreach current $currents {
            set point [cascode_at $corner $channel $current]
            set gate [dict get $point gate]
            set gs [expr {$channel eq "ox" ? $gate - 0.5 : 2.0 - $gate}]
            set swing [expr {100.0 * ([dict get $point end] - [dict get $point start]) / [dict get $point start]}]
            set small [expr {100.0 * ([dict get $point small] - [dict get $point start]) / [dict get $point start]}]
            lappend rows [list $corner [dict get $names $current] [fixed $gate 3] [fixed $gs 3] \
                    [fixed [expr {[dict get $point gm] / $current}] 1] \
                    [fixed [expr {[dict get $point gm] / [dict get $point gt]}] 3] \
                    [fixed $swing 3] [fixed $small 4] [fixed [expr {[dict get $point cgg] * 1e15}] 1]]
        }
    }
    puts "Channel $channel\n"
    puts [format_table {Corner Current {Gate (V)} {Vgs (V)} {gm/Id (1/V)} G {Change over 1 V (%)} {Change over 75 mV (%)} {Cgg (fF)}} $rows]
    puts ""
}

set rows {}
foreach channel {ox red} {
    set all {}
    foreach {corner process temp vdd} $corners {
        set low [dict get [cascode_at $corner $channel 2e-11] gate]
        set high [dict get [cascode_at $corner $channel 6e-7] gate]
        set table [dict get $cascode $corner $channel]
        set floor [value_at [dict get $table v-sweep] [dict get $table electrode] [dict get $sources $channel]]
        if {$floor < 0.5e-12} {
            set window [fixed [expr {abs($low - [dict get [cascode_at $corner $channel 1e-12] gate]) * 1e3}] 0]
        } else {
            set window {not reached}
        }
        lappend all $low $high
        dict set range $channel $corner [expr {abs($high - $low) / 2.0}]
        lappend rows [list $channel $corner [fixed $low 3] [fixed $high 3] [fixed [expr {abs($high - $low) / 2}] 3] [fixed [expr {$floor * 1e12}] 3] $window]
    }
    set span [expr {([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) / 2.0}]
    dict set range $channel all $span
    lappend rows [list $channel {all three} [fixed [tcl::mathfunc::min {*}$all] 3] [fixed [tcl::mathfunc::max {*}$all] 3] [fixed $span 3] {} {}]
}
puts "Gate range\n"
puts [format_table {Channel Corner {Gate at 20 pA (V)} {Gate at 600 nA (V)} {Half range (V)} {Current at Vgs = 0 (pA)} {Gate step from 20 pA to 1 pA (mV)}} $rows]
puts ""

# input pairs
set levels {1e-9 1.3e-9 1.25e-8 1.26e-8 1.23e-7 1e-6 1.26e-6}
foreach {corner process temp vdd} $corners {
    lassign [run_deck $corner/pair pair [corner_deck [deck_text pair] $process $temp $vdd]] folder
    foreach device {pair_p pair_n load_n} {
        dict set pairs $corner $device [read_columns [file join $folder $device.txt]]
    }
}
set rows {}
foreach device {pair_p pair_n load_n} {
    foreach {corner process temp vdd} $corners {
        set table [dict get $pairs $corner $device]
        set row [list $device $corner]
        foreach level $levels {
            set gate [at_level [dict get $table v-sweep] [dict get $table current] $level]
            set gm [value_at [dict get $table v-sweep] [dict get $table gm] $gate]
            set gds [value_at [dict get $table v-sweep] [dict get $table gds] $gate]
            lappend row "[fixed [expr {$gm / $gds}] 0] ([fixed [expr {$gm / $level}] 1])"
        }
        lappend rows $row
    }
}
puts "## Input pairs\n\ngm/gds, with gm/Id in 1/V in parentheses\n"
puts [format_table {Device Corner {1 nA} {1.3 nA} {12.5 nA} {12.6 nA} {123 nA} {1 uA} {1.26 uA}} $rows]
puts ""

# OTA candidates
foreach {corner process temp vdd} $corners {
    lassign [run_deck $corner/ota ota [corner_deck [deck_text ota] $process $temp $vdd]] folder log
    dict set ota $corner [read_values $log]
    foreach channel {ox red} {
        dict set spectrum $corner $channel [read_columns [file join $folder noise_$channel.txt]]
    }
}

# mismatch, seed 0 is the nominal run
set seeds 40
set quantities {ota_ox ota_red pair_p pair_n comparator_n comparator_p}
for {set seed 0} {$seed <= $seeds} {incr seed} {
    lassign [run_deck mismatch/seed$seed mismatch [seed_deck [deck_text mismatch] $seed]] folder log
    set values [read_values $log]
    foreach quantity $quantities {
        dict set offsets $quantity $seed [value_of $values ${quantity}_v]
    }
}
set rows {}
foreach quantity $quantities {
    set nominal [dict get $offsets $quantity 0]
    set sum 0.0
    set magnitudes {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set delta [expr {[dict get $offsets $quantity $seed] - $nominal}]
        set sum [expr {$sum + $delta * $delta}]
        lappend magnitudes seed$seed [expr {abs($delta)}]
    }
    lassign [greatest $magnitudes] where worst
    dict set worst_offset $quantity $worst
    lappend rows [list $quantity [fixed [expr {$nominal * 1e3}] 3] [fixed [expr {sqrt($sum / $seeds) * 1e3}] 3] [fixed [expr {$worst * 1e3}] 3] $where]
}
puts "## Offset over $seeds mismatch samples (typical, seeds 1 to $seeds)\n"
puts [format_table {Quantity {Nominal (mV)} {Sigma about nominal (mV)} {Worst (mV)} Sample} $rows]
puts ""

set rows {}
foreach channel {ox red} {
    set offset [dict get $worst_offset ota_$channel]
    set room [expr {0.010 - $offset}]
    foreach {corner process temp vdd} $corners {
        set half [dict get $range $channel $corner]
        set gain [value_of [dict get $ota $corner] gain_${channel}_tail_1]
        dict set needed $channel $corner [expr {$half / $room}]
        lappend rows [list $channel $corner [fixed [expr {$half * 1e3}] 0] [fixed [expr {$offset * 1e3}] 2] \
                [fixed [expr {$half / $room}] 0] [fixed [expr {$half / 100.0 * 1e3}] 2] [fixed $gain 0]]
    }
    set half [dict get $range $channel all]
    dict set needed $channel all [expr {$half / $room}]
    lappend rows [list $channel {centre fixed over corners} [fixed [expr {$half * 1e3}] 0] [fixed [expr {$offset * 1e3}] 2] \
            [fixed [expr {$half / $room}] 0] [fixed [expr {$half / 100.0 * 1e3}] 2] {}]
}
puts "## Lowest gain for the electrode row\n"
puts [format_table {Channel Corner {Half gate range (mV)} {Worst offset (mV)} {Lowest A0} {Systematic at A0 = 100 (mV)} {Candidate A0}} $rows]
puts ""

set rows {}
foreach {corner process temp vdd} $corners {
    set values [dict get $ota $corner]
    foreach channel {ox red} {
        set table [dict get $spectrum $corner $channel]
        set frequencies [dict get $table frequency]
        set densities [dict get $table vn]
        lappend rows [list $channel $corner [fixed [expr {[value_of $values pair_${channel}_a] * 1e9}] 2] \
                [fixed [expr {[value_of $values gm_${channel}_s] * 1e9}] 0] \
                [fixed [value_of $values gain_${channel}_tail_1] 0] \
                [fixed [expr {[value_of $values systematic_${channel}_v] * 1e3}] 2] \
                [fixed [expr {[spectrum_at $frequencies $densities 1.0] * 1e9}] 0] \
                [fixed [expr {[spectrum_at $frequencies $densities 1e3] * 1e9}] 0] \
                [fixed [expr {[spectrum_at $frequencies $densities 1e5] * 1e9}] 0] \
                [fixed [expr {[voltage_noise $frequencies $densities 1.0 1250.0] * 1e6}] 1]]
    }
}
puts "## OTA candidates\n"
puts [format_table {Channel Corner {Pair device (nA)} {Pair gm (nS)} A0 {Follower offset (mV)} {vn at 1 Hz (nV/rtHz)} {vn at 1 kHz (nV/rtHz)} {vn at 100 kHz (nV/rtHz)} {vn over 1 Hz to 1.25 kHz (uV rms)}} $rows]
puts ""

# loop
set cf 20e-12
set lead 5
set cdls {1e-9 1e-7 1e-6}
set resistances {100 1000 10000}

proc channel_loop {corner channel current cdl rs k gm_ota a0} {
    set point [cascode_at $corner $channel $current]
    set rout [expr {$a0 / $gm_ota}]
    set r [expr {$k > 0 ? $rout / ($k - 1.0) : 0.0}]
    set amplifier [dict create gm $gm_ota rout $rout lead $r cg $::cf lag 0 c2 0 co 0]
    return [loop_gain $amplifier $point $cdl $rs]
}

# current where the electrode pole meets the output pole, or nothing outside the range
proc meeting_current {corner channel cdl rs k gm_ota a0} {
    set previous {}
    for {set i 0} {$i <= 70} {incr i} {
        set current [expr {2e-11 * pow(10.0, $i / 20.0)}]
        if {$current > 6e-7} {
            set current 6e-7
        }
        set loop [channel_loop $corner $channel $current $cdl $rs $k $gm_ota $a0]
        lassign $loop gain zeros poles
        set difference [expr {log([lindex $poles end] / [lindex $poles 0])}]
        if {$previous ne {} && [lindex $previous 1] * $difference <= 0} {
            lassign $previous low d0
            return [expr {exp(log($low) + (log($current) - log($low)) * $d0 / ($d0 - $difference))}]
        }
        set previous [list $current $difference]
        if {$current >= 6e-7} {
            break
        }
    }
    return {}
}

proc grid_margins {corner channel k gm_ota a0} {
    set results {}
    foreach cdl $::cdls {
        foreach rs $::resistances {
            set points [list 2e-11 6e-7]
            set meeting [meeting_current $corner $channel $cdl $rs $k $gm_ota $a0]
            if {$meeting ne {}} {
                lappend points $meeting
            }
            for {set i 0} {$i <= 18} {incr i} {
                lappend points [expr {2e-11 * pow(3e4, $i / 18.0)}]
            }
            foreach current $points {
                set current [expr {min(max($current, 2e-11), 6e-7)}]
                lassign [phase_margin [channel_loop $corner $channel $current $cdl $rs $k $gm_ota $a0]] margin frequency
                lappend results [list $current $cdl $rs] $margin
            }
        }
    }
    return $results
}

puts "## Phase margin over the Randles grid\n"
set rows {}
set cases {}
foreach {corner process temp vdd} $corners {
    foreach channel {ox red} {
        set values [dict get $ota $corner]
        lappend cases $corner $channel candidate [value_of $values gm_${channel}_s] [value_of $values gain_${channel}_tail_1]
    }
}
lappend cases typical ox probe 0.36e-6 100.0
foreach {corner channel name gm_ota a0} $cases {
    set row [list $channel $corner $name [fixed [expr {$gm_ota * 1e9}] 0] [fixed $a0 0]]
    foreach k {0 10 5 3} {
        lassign [least [grid_margins $corner $channel $k $gm_ota $a0]] where margin
        lassign $where current cdl rs
        lappend row "[fixed $margin 1] ([si $current 2] A, [si $cdl 2] F, [si $rs 2] Ohm)"
    }
    lappend rows $row
}
puts [format_table {Channel Corner OTA {gm (nS)} A0 {No lead} {Zero at 10x} {Zero at 5x} {Zero at 3x}} $rows]
puts ""

set rows {}
set values [dict get $ota typical]
set gm_ota [value_of $values gm_ox_s]
set a0 [value_of $values gain_ox_tail_1]
set rout [expr {$a0 / $gm_ota}]
foreach cdl $cdls {
    foreach rs $resistances {
        set meeting [meeting_current typical ox $cdl $rs $lead $gm_ota $a0]
        foreach current [concat 2e-11 6e-7 $meeting] {
            set no [lindex [phase_margin [channel_loop typical ox $current $cdl $rs 0 $gm_ota $a0]] 0]
            lassign [phase_margin [channel_loop typical ox $current $cdl $rs $lead $gm_ota $a0]] margin frequency
            lassign [channel_loop typical ox $current $cdl $rs $lead $gm_ota $a0] gain zeros poles
            lappend rows [list [si $cdl 2] $rs [si $current 3] [si [expr {[lindex $poles end] / (2 * $pi)}] 3] [fixed $no 1] [fixed $margin 1] [si $frequency 3]]
        }
    }
}
lassign [output_network $rout 40e-15 [list [list [expr {$rout / ($lead - 1.0)}] $cf]]] zeros poles
puts "Oxidation loop at typical, candidate OTA, gate filter [si [expr {$cf * 1e12}] 3] pF, lead resistor [si [expr {$rout / ($lead - 1.0) / 1e6}] 3] MOhm (output pole [si [expr {[lindex $poles 0] / (2 * $pi)}] 3] Hz, zero [si [expr {[lindex $zeros 0] / (2 * $pi)}] 3] Hz, gate pole [si [expr {[lindex $poles 1] / (2 * $pi)}] 3] Hz at 40 fF)\n"
puts [format_table {Cdl Rs {Current (A)} {Electrode pole (Hz)} {Margin without lead (deg)} {Margin with lead (deg)} {Crossing (Hz)}} $rows]
puts ""

# noise of one conversion on the nominal electrode
set conversions {2e-11 750.7e-6 2e-9 98.4e-6 2e-7 1e-6}
set rows {}
foreach channel {ox red} {
    set values [dict get $ota typical]
    set gm_ota [value_of $values gm_${channel}_s]
    set a0 [value_of $values gain_${channel}_tail_1]
    set table [dict get $spectrum typical $channel]
    set frequencies [dict get $table frequency]
    set densities [dict get $table vn]
    foreach {current time} $conversions {
        set loop [channel_loop typical $channel $current 1e-7 1000 $lead $gm_ota $a0]
        set point [cascode_at typical $channel $current]
        set slope [expr {$current / [dict get $point gm]}]
        set formula [expr {100.0 * $a0 / $lead * [spectrum_at $frequencies $densities 1e3] * sqrt(1250.0) / $slope}]
        set band [expr {100.0 * [current_noise $loop 1e-7 1000 $frequencies $densities 1.0 1250.0 0] / $current}]
        set one [expr {100.0 * [current_noise $loop 1e-7 1000 $frequencies $densities 1.0 1e6 $time] / $current}]
        set deep [expr {100.0 * [current_noise $loop 1e-7 1000 $frequencies $densities 0.1 1e6 $time] / $current}]
        set shot [expr {100.0 * sqrt(1.602e-19 / ($current * $time))}]
        lappend rows [list $channel [si $current 2] [fixed $formula 2] [fixed $band 2] [fixed $one 2] [fixed $deep 2] [fixed $shot 3]]
    }
}
puts "## Relative noise at typical, Cdl 100 nF, Rs 1 kOhm, zero at ${lead}x\n"
puts [format_table {Channel {Current (A)} {A vn sqrt(B) / (n Ut) (%)} {Band 1 Hz to 1.25 kHz (%)} {One conversion from 1 Hz (%)} {One conversion from 0.1 Hz (%)} {Shot noise of one conversion (%)}} $rows]
puts ""

# settling devices
foreach {corner process temp vdd} $corners {
    lassign [run_deck $corner/settle settle [corner_deck [deck_text settle] $process $temp $vdd]] folder
    foreach channel {ox red} {
        dict set settle $corner $channel [read_columns [file join $folder settle_$channel.txt]]
    }
}
set rows {}
foreach {channel variant} {ox {} ox _raised red {} red _stacked} {
    foreach {corner process temp vdd} $corners {
        set table [dict get $settle $corner $channel]
        set sweep [dict get $table v-sweep]
        set drive [dict get $table drive$variant]
        if {[lindex $drive end] < 1e-6} {
            set gate "above [lindex $sweep end]"
        } else {
            set gate [fixed [at_level $sweep $drive 1e-6] 3]
        }
        set leak [lindex [dict get $table leak$variant] 0]
        lappend rows [list "$channel[string map {_ { }} $variant]" $corner $gate [fixed [expr {$leak * 1e15}] 1] [fixed [expr {[lindex $drive 0] * 1e15}] 1]]
    }
}
puts "## Settling devices, 0.3/4 um\n"
puts [format_table {Device Corner {Gate drive for 1 uA (V)} {Off leakage, far set point (fA)} {Off leakage, near set point (fA)}} $rows]
puts ""

# comparator pair and clocked capacitance
set rows {}
foreach quantity {comparator_n comparator_p} {
    set worst [dict get $worst_offset $quantity]
    lappend rows [list $quantity 60 [fixed [expr {$worst * 1e3}] 3] [fixed [expr {60.0 * pow($worst / 1.1e-3, 2)}] 0]]
}
puts "## Comparator pair, 10/6 um at 1 uA\n"
puts [format_table {Pair {Area (um2)} {Worst of 40 (mV)} {Area for 1.1 mV by size alone (um2)}} $rows]
puts ""

lassign [run_deck fast_hot/clocked clocked [corner_deck [deck_text clocked] ff 85 3.6]] folder log
set caps [read_values $log]
set gate_n [value_of $caps gate_n_f]
set gate_p [value_of $caps gate_p_f]
set drain_n [value_of $caps drain_n_f]
set drain_p [value_of $caps drain_p_f]
set drain_pair [value_of $caps drain_pair_f]

# clocked nodes of one channel's latch: name, count, capacitance of one
set latch [list \
    {clock gate of the tail switch, 2 um} 1 [expr {2 * $gate_n}] \
    {clock gates of the reset switches, 0.5 um} 4 [expr {0.5 * $gate_p}] \
    {latch outputs: drains and cross-coupled gates, 1 um} 2 [expr {0.5 * $drain_p + $drain_p + $drain_n + $gate_n + $gate_p}] \
    {latch inner nodes: input and kickback dummy drains, 1 um} 2 [expr {2 * $drain_n + $drain_n + 0.5 * $drain_p}] \
    {output latch inputs} 2 [expr {$gate_n + $gate_p}] \
    {local clock inverter, 1 um and 2 um} 1 [expr {$gate_n + 2 * $gate_p + $drain_n + 2 * $drain_p}]]
set rows {}
set total 0.0
foreach {name count each} $latch {
    set total [expr {$total + $count * $each}]
    lappend rows [list $name $count [fixed [expr {$each * 1e15}] 2] [fixed [expr {$count * $each * 1e15}] 2]]
}
set preamp $total
lappend rows [list {one channel, preamplifier ahead of the latch} {} {} [fixed [expr {$total * 1e15}] 1]]
lappend rows [list {both channels} {} {} [fixed [expr {2 * $total * 1e15}] 1]]
set direct [expr {$total + 2 * ($drain_pair - $drain_n)}]
lappend rows [list {both channels, 10/6 um pair inside the latch} {} {} [fixed [expr {2 * $direct * 1e15}] 1]]
lappend rows [list {current at 3.6 V and 100 MHz, both channels, preamplifier (uA)} {} {} [fixed [expr {2 * $total * 3.6 * 1e8 * 1e6}] 1]]
puts "## Switched capacitance at the clock (fast_hot device capacitances)\n"
puts [format_table {Node Count {Each (fF)} {Total (fF)}} $rows]
puts ""

# weak OTA
proc tail_factor {scales gains target} {
    for {set i 1} {$i < [llength $scales]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g0 >= $target && $g1 < $target} {
            set s0 [lindex $scales [expr {$i - 1}]]
            set s1 [lindex $scales $i]
            return [si [expr {exp(log($s0) + (log($s1) - log($s0)) * (log($g0) - log($target)) / (log($g0) - log($g1)))}] 2]
        }
    }
    return none
}

set rows {}
set scales {0.1 1 10 100 1000 10000}
foreach channel {ox red} {
    foreach {corner process temp vdd} $corners {
        set values [dict get $ota $corner]
        set corner_row [expr {[dict get $range $channel $corner] / 0.010}]
        set row [list $channel $corner [fixed [dict get $needed $channel $corner] 0] [fixed $corner_row 0]]
        set gains {}
        foreach scale $scales {
            set gain [value_of $values gain_${channel}_tail_$scale]
            lappend gains $gain
            lappend row [fixed $gain 0]
        }
        lappend row [tail_factor $scales $gains [dict get $needed $channel $corner]] [tail_factor $scales $gains $corner_row]
        lappend rows $row
    }
}
puts "## Weak OTA: gain against the tail size\n"
puts [format_table {Channel Corner {Lowest A0 with the worst offset} {Lowest A0 without mismatch} {x0.1} {x1} {x10} {x100} {x1000} {x10000} {Tail factor, worst offset} {Tail factor, without mismatch}} $rows]
puts ""

set total 0
set decks {}
foreach {run milliseconds} $runs {
    set total [expr {$total + $milliseconds}]
    dict incr decks [file tail $run] $milliseconds
    dict incr counts [file tail $run]
}
set rows {}
dict for {deck milliseconds} $decks {
    lappend rows [list $deck [dict get $counts $deck] [fixed [expr {$milliseconds / 1000.0}] 2]]
}
lappend rows [list all [expr {[llength $runs] / 2}] [fixed [expr {$total / 1000.0}] 2]]
puts "## Runs\n"
puts [format_table {Deck Runs {Wall (s)}} $rows]
