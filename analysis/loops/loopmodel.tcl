set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing tables.tcl]
source [file join $here .. sizing loop.tcl]
source [file join $here figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh loopmodel.tcl AMPLIFIER_FIGURES BUILD_FOLDER"
    exit 2
}
lassign $argv figures out
set out [file normalize $out]
if {![file readable [file join $out .spiceinit]]} {
    puts stderr "no .spiceinit in $out"
    exit 1
}
set env(OMP_NUM_THREADS) 1
set env(PDK) ihp-sg13g2

set corners {typical tt 37 3.3 slow_cold ss 0 3.0 fast_hot ff 85 3.6}

proc si {value digits} {
    return [format "%.${digits}g" $value]
}

proc fixed {value places} {
    return [format "%.${places}f" $value]
}

set dense_cdl [thirds 1e-9 1e-6]
set dense_rs [thirds 100 10000]
set dense_current [thirds 2e-11 6e-7]
set bench_cdl {1e-9 1e-7 1e-6}
set bench_rs {100 1000 10000}
set bench_current {2e-11 6e-11 2e-10 6e-10 2e-9 6e-9 2e-8 6e-8 2e-7 6e-7}
set bench_points {1e-7 1000 1e-9 100}

# the cascode gate sweeps of doc/sizing.md at one corner
proc cascode_tables {corner process temp vdd} {
    set folder [file join $::out $corner]
    file mkdir $folder
    file copy -force [file join $::out .spiceinit] $folder
    set handle [open [file join $::here .. sizing cascode.sp]]
    set text [corner_deck [read $handle] $process $temp $vdd]
    close $handle
    set handle [open [file join $folder cascode.sp] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b cascode.sp > cascode.log 2>&1"} message]} {
        error "ngspice failed on $folder/cascode.sp: $message"
    }
    set handle [open [file join $folder cascode.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|could not find|can't find|not found} $line]} {
            error "$folder/cascode.log: $line"
        }
    }
    set tables {}
    foreach channel {ox red} {
        dict set tables $channel [read_columns [file join $folder cascode_$channel.txt]]
    }
    return $tables
}

set handle [open $figures]
set values [read_values [read $handle]]
close $handle

set inputs {}
set rows {}
set point {}
foreach {corner process temp vdd} $corners {
    set tables [cascode_tables $corner $process $temp $vdd]
    foreach channel {ox red} {
        set amplifier [amplifier_of $values $corner $channel]
        set table [dict get $tables $channel]
        set follower {}
        if {$channel eq "ox"} {
            set follower "[si [expr {[dict get $amplifier follower_gm] * 1e9}] 3] nS, [fixed [expr {[dict get $amplifier follower_c] * 1e15}] 1] fF"
        }
        lappend inputs [list $channel $corner [si [expr {[dict get $amplifier gm] * 1e9}] 3] \
            [si [expr {[dict get $amplifier rout] / 1e6}] 4] [si [expr {[dict get $amplifier lead] / 1e6}] 3] \
            [si [expr {[dict get $amplifier lag] / 1e6}] 3] [si [expr {[dict get $amplifier cg] * 1e12}] 4] \
            [si [expr {[dict get $amplifier c2] * 1e12}] 3] [fixed [expr {[dict get $amplifier co] * 1e15}] 0] $follower]
        set row [list $channel $corner]
        foreach grid {dense bench} {
            lassign [worst_margin $amplifier $table $channel [set ${grid}_cdl] [set ${grid}_rs] [set ${grid}_current]] where margin
            lassign $where current cdl rs frequency
            lappend row [fixed $margin 1] "[si $current 3] A, [si $cdl 3] F, [si $rs 3] Ohm" [si $frequency 3]
        }
        lappend rows $row
        if {$corner eq "typical"} {
            foreach {cdl rs} $bench_points {
                foreach current $bench_current {
                    lassign [phase_margin [loop_gain $amplifier [cascode_point $table $channel $current] $cdl $rs]] margin frequency
                    dict lappend point [list $cdl $rs $current] [fixed $margin 1] [si $frequency 3]
                }
            }
        }
    }
}
set table {}
dict for {where cells} $point {
    lassign $where cdl rs current
    lappend table [concat [si $cdl 2] [si $rs 2] [si $current 2] $cells]
}

puts "## Hand loop model\n"
puts [format_table {Channel Corner {Gm (nS)} {Rout (MOhm)} {Lead (MOhm)} {Lag (MOhm)} {cg (pF)} {c2 (pF)} {Co (fF)} {Follower gm and own load}} $inputs]
puts "\nDense grid: Cdl [si [lindex $dense_cdl 0] 2] to [si [lindex $dense_cdl end] 2] F, Rs [si [lindex $dense_rs 0] 2] to [si [lindex $dense_rs end] 2] Ohm and the current [si [lindex $dense_current 0] 2] to [si [lindex $dense_current end] 2] A, each every third of a decade ([llength $dense_cdl], [llength $dense_rs] and [llength $dense_current] values). Bench grid: Cdl 1 nF, 100 nF and 1 uF, Rs 100 Ohm, 1 kOhm and 10 kOhm, and the bench's ten currents from 20 pA to 600 nA.\n"
puts [format_table {Channel Corner {Dense worst (deg)} {Dense at} {Dense crossing (Hz)} {Bench grid worst (deg)} {Bench grid at} {Bench grid crossing (Hz)}} $rows]
puts "\n## Typical, at the bench's currents\n"
puts [format_table {{Cdl (F)} {Rs (Ohm)} {Current (A)} {ox margin (deg)} {ox crossing (Hz)} {red margin (deg)} {red crossing (Hz)}} $table]
