source [file join [file dirname [file normalize [info script]]] check_ring.tcl]

namespace eval check_shield {
    # share of the ground capacitance that another net may reach, in percent
    variable limit 1

    variable units {a 1e-3 f 1 p 1e3 n 1e6 {} 1e15}
}

# value of an ext2spice capacitor in zF, an integer, so that the limit is exact
proc check_shield::zeptofarads {text} {
    variable units
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpn]?)$} $text -> number unit]} {
        error "cannot read capacitance '$text'"
    }
    return [expr {entier(round($number * [dict get $units $unit] * 1e6))}]
}

proc check_shield::femtofarads {value} {
    return [format %.4f [expr {$value / 1e6}]]
}

# substrate node of the top .ext, as ext2spice names it
proc check_shield::substrate {path} {
    if {[catch {open $path r} channel]} {
        error "Magic wrote no extraction file [file tail $path]"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^substrate "([^"]+)"} $text -> name]} {
        error "no substrate node in [file tail $path]"
    }
    return [string trimright $name !]
}

# capacitance of net to every other node of an ext2spice netlist:
# dict node -> zF, or an error for a line that cannot be read
proc check_shield::couplings {path net} {
    if {[catch {open $path r} channel]} {
        error "Magic wrote no netlist [file tail $path]"
    }
    set lines [split [read $channel] \n]
    close $channel

    set found 0
    set nodes {}
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^[Cc]} $line]} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            error "netlist line $number: cannot read '[check_ring::shorten $line]'"
        }
        if {[catch {zeptofarads $value} amount]} {
            error "netlist line $number: $amount"
        }
        incr found
        if {$first eq $net && $second ne $net} {
            dict incr result $second $amount
        } elseif {$second eq $net && $first ne $net} {
            dict incr result $first $amount
        }
    }
    if {$found == 0} {
        error "no capacitor lines in the extracted netlist"
    }
    return $result
}

# judge NET GROUND SUBSTRATE COUPLINGS: figure lines and a verdict reason,
# empty for a pass
proc check_shield::judge {net ground substrate couplings} {
    variable limit
    set figures {}
    set to_ground 0
    set grounds [lsort -unique [list $ground $substrate]]
    foreach node $grounds {
        set amount 0
        if {[dict exists $couplings $node]} {
            set amount [dict get $couplings $node]
        }
        lappend figures "$net to $node [femtofarads $amount] fF"
        incr to_ground $amount
    }
    lappend figures "$net to ground [femtofarads $to_ground] fF"
    if {$to_ground <= 0} {
        return [list $figures "no capacitance from $net to $ground or the substrate"]
    }

    set worst {}
    set worst_amount -1
    foreach node [lsort [dict keys $couplings]] {
        if {$node in $grounds} {
            continue
        }
        set amount [dict get $couplings $node]
        lappend figures [format "%s to %s %s fF, %.3f %% of ground" $net $node \
            [femtofarads $amount] [expr {100.0 * $amount / $to_ground}]]
        if {$amount > $worst_amount} {
            set worst $node
            set worst_amount $amount
        }
    }
    if {$worst ne "" && $worst_amount * 100 >= $limit * $to_ground} {
        return [list $figures [format "%s couples %.3f %% of its ground capacitance to %s (limit %s %%)" \
            $net [expr {100.0 * $worst_amount / $to_ground}] $worst $limit]]
    }
    return [list $figures {}]
}

proc check_shield::run {path net ground scratch} {
    set cell [file rootname [file tail $path]]
    foreach name [list $net $ground] {
        if {$name eq ""} {
            error "empty net name"
        }
    }
    if {$net eq $ground} {
        error "net and ground are both $net"
    }
    if {[file extension $path] ne ".mag"} {
        error "$path is not a .mag file"
    }
    if {![file isfile $path]} {
        error "no layout file $path"
    }

    # Magic reports a damaged file and carries on, so every file of the
    # hierarchy is parsed here first.
    lassign [check_ring::read_hierarchy $path] top cells
    if {[dict get $top tech] ne [tech name]} {
        error "layout is for technology '[dict get $top tech]', not [tech name]"
    }
    foreach name $cells {
        if {$name in [cellname list allcells]} {
            error "cell $name is already in memory, run check_shield in a fresh Magic"
        }
    }
    set labels {}
    foreach label [dict get $top labels] {
        lappend labels [lindex $label 0]
    }
    foreach name [list $net $ground] {
        if {$name ni $labels} {
            error "no net $name in $cell"
        }
    }

    # extraction
    load [file rootname $path]
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell"
    }
    select top cell
    extract path $scratch
    extract do capacitance
    extract do coupling
    extract all
    foreach name $cells {
        if {"available" ni [cellname list flags $name]} {
            error "Magic could not read cell $name"
        }
    }
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -p $scratch -o [file join $scratch $cell.spice]
    select clear

    set substrate [substrate [file join $scratch $cell.ext]]
    set couplings [couplings [file join $scratch $cell.spice] $net]
    if {[dict size $couplings] == 0} {
        error "no capacitor lines for $net in the extracted netlist"
    }
    return [judge $net $ground $substrate $couplings]
}

proc check_shield {path net ground} {
    set cell [file rootname [file tail $path]]
    set channel [file tempfile scratch]
    close $channel
    file delete $scratch
    file mkdir $scratch
    try {
        lassign [check_shield::run $path $net $ground $scratch] figures reason
    } on error {message} {
        return -code error "check_shield $cell: FAIL [lindex [split $message \n] 0]"
    } finally {
        file delete -force $scratch
    }
    foreach line $figures {
        puts "check_shield figure: $line"
    }
    if {$reason ne ""} {
        return -code error "check_shield $cell: FAIL $reason"
    }
    return "check_shield $cell: pass"
}

# arguments from the wrapper, in the environment
proc check_shield::batch {} {
    magic_check::verdict check_shield $::env(CHECK_CELL) \
        {check_shield $::env(CHECK_SHIELD_MAG) $::env(CHECK_SHIELD_NET) $::env(CHECK_SHIELD_GROUND)}
}
