#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "merge_mim: $message"
    exit 1
}

proc parse_parameters {words where} {
    set parameters [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]+)=([^=\s]+)$} $word -> key value]} {
            fail "$where: cannot parse '$word'"
        }
        dict set parameters $key $value
    }
    return $parameters
}

if {[llength $argv] != 2} {
    fail "usage: merge_mim.tcl IN.spice OUT.spice"
}
lassign $argv input output
if {![file isfile $input]} {
    fail "no netlist $input"
}
set channel [open $input r]
set lines [split [read $channel] \n]
close $channel

set number 0
foreach line $lines {
    incr number
    if {[string match +* $line]} {
        fail "$input line $number: continuation lines are not handled"
    }
}

set result {}
set inside {}
set merged 0
set number 0
foreach line $lines {
    incr number
    set where "$input line $number"
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt* $line]} {
        if {$inside ne ""} {
            fail "$where: .subckt inside $inside"
        }
        set inside [lindex $words 1]
        set groups [dict create]
        set order {}
        lappend result $line
        continue
    }
    if {[string match -nocase .ends* $line]} {
        if {$inside eq ""} {
            fail "$where: .ends without .subckt"
        }
        foreach key $order {
            lassign [dict get $groups $key] name count
            lassign $key top bottom parameters
            lappend result "$name $top $bottom cap_cmim $parameters m=$count"
        }
        set inside {}
        lappend result $line
        continue
    }

    # Parallel units become one instance with m=N. A floating node that carries
    # dozens of separate units, each behind the model's 55 mOhm series resistor,
    # drifts in ngspice by several pA.
    if {$inside ne "" && [string match -nocase x* $line] && [lindex $words 3] eq "cap_cmim"} {
        if {[llength $words] < 4} {
            fail "$where: short cap_cmim line"
        }
        set parameters [parse_parameters [lrange $words 4 end] $where]
        set count 1
        if {[dict exists $parameters m]} {
            set count [dict get $parameters m]
            if {![string is integer -strict $count] || $count < 1} {
                fail "$where: bad multiplier m=$count"
            }
            dict unset parameters m
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            fail "$where: cap_cmim without w and l"
        }
        set canonical {}
        foreach key [lsort [dict keys $parameters]] {
            lappend canonical "$key=[dict get $parameters $key]"
        }
        set key [list [lindex $words 1] [lindex $words 2] [join $canonical]]
        if {[dict exists $groups $key]} {
            lassign [dict get $groups $key] name total
            dict set groups $key [list $name [expr {$total + $count}]]
            incr merged
        } else {
            dict set groups $key [list [lindex $words 0] $count]
            lappend order $key
        }
        continue
    }
    lappend result $line
}
if {$inside ne ""} {
    fail "$input: .subckt $inside has no .ends"
}

file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [join $result \n]
close $channel
puts "merge_mim: $input: $merged units merged into parallel instances"
