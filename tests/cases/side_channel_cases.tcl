source [file join [file dirname [file normalize [info script]]] .. .. layout lib cell.tcl]

# an array with one bus per {net x end}, and a metal1 tab tie when given
proc bare_array {buses {tab {}}} {
    set array [dict create outline {0 0 20 12} tie {vss m4 0 0} buses {}]
    foreach bus $buses {
        lassign $bus net x end
        dict set array buses $net [list $x 1 $end]
    }
    if {$tab ne ""} {
        dict set array tie [concat vss m1 $tab]
    }
    return $array
}

# expect NAME pass|FAIL REASON ARRAYS ORDER
set misses 0
set number 0
proc expect {name verdict reason arrays order} {
    global misses number
    cellname create case[incr number]
    load case$number
    set failed [catch {side_channel $arrays $order} message]
    if {$verdict eq "pass"} {
        set good [expr {!$failed}]
    } else {
        set good [expr {$failed && [string match "*$reason*" $message]}]
    }
    if {!$failed} {
        set message pass
    }
    if {$good} {
        puts [format "ok    %-16s %s" $name $message]
    } else {
        puts [format "MISS  %-16s expected %s %s, got: %s" $name $verdict $reason $message]
        incr misses
    }
}

# stubs stand at the bus end less half the stub width
set a [bare_array {{a 2 10.2}}]
expect apart pass {} [list $a [bare_array {{b 10 11.0}}]] {a b}
expect apart_below pass {} [list $a [bare_array {{b 10 9.4}}]] {a b}
expect close FAIL "stubs of a and b meet" [list $a [bare_array {{b 10 10.995}}]] {a b}
expect close_below FAIL "stubs of a and b meet" [list $a [bare_array {{b 10 9.405}}]] {a b}
expect close_swapped FAIL "stubs of b and a meet" [list [bare_array {{b 10 10.995}}] $a] {a b}
expect same_net pass {} [list $a [bare_array {{a 10 10.6}}]] {a}
expect tab_close FAIL "stubs of a and vss meet" [list $a [bare_array {} {8 10.5}]] {a vss}
expect tab_apart pass {} [list $a [bare_array {} {8 10.8}]] {a vss}
expect no_trunk FAIL "net b has no trunk" [list $a [bare_array {{b 10 14}}]] {a}
expect garbled FAIL "" [list $a [dict create outline {0 0 20 12} tie {vss m4 0 0} buses {b 10}]] {a b}
expect no_stub FAIL "net b of the side channel reaches no array" [list $a] {a b}

puts "side channel cases done, $misses missed"
exit 0
