source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

# drop NET X Y: a stack from metal2 at X Y up to the channel line of NET
proc drop {net x y} {
    global lines
    set line_y [dict get $lines $net]
    wire m2 0.3 $x $y $x $line_y
    stack $x $line_y 2 5
    dict lappend ::reach $net $x
}

# bus_drop ARRAY BUS NET: the metal4 bus down to the channel line of NET
proc bus_drop {array bus net} {
    global lines
    lassign [dict get $array buses $bus] bus_x low
    set line_y [dict get $lines $net]
    wire m4 0.4 $bus_x $low $bus_x $line_y
    stack $bus_x $line_y 4 5
    dict lappend ::reach $net $bus_x
}

# tie_pad NET X Y1 Y2: metal2 across a ring side, an anchor for the ring's tie
proc tie_pad {net x y1 y2} {
    rect m2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    add_anchor $net m2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

if {[catch {
    start_cell loop_bias
    set plain {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
    set reach [dict create]
    set ring_width $::guard_ring::width
    set margin 0.6

    # degeneration, four 240 um strips in series, r0 at the bottom
    set row_pitch 2.0
    foreach k {0 1 2 3} {
        device r$k sg13_hv_nmos 0 [expr {$k * $row_pitch}] w 0.3 l 240.0 {*}$plain
    }
    set start_up_x 225.0
    set start_up_y [expr {4 * $row_pitch}]
    device ms sg13_hv_nmos $start_up_x $start_up_y w 0.3 l 1.0 {*}$plain

    set strip_right [lindex [extent r0] 2]
    set inner [list -$margin -$margin [expr {$strip_right + $margin}] \
        [expr {[lindex [extent ms] 3] + $margin}]]
    set ring_top [expr {[lindex $inner 3] + $ring_width}]

    # routing channel of metal5 lines above the degeneration ring
    set lines [dict create]
    set line_y [expr {$ring_top + 1.2}]
    foreach net {s vss vdd x bp bn} {
        dict set lines $net $line_y
        set line_y [expr {$line_y + 1.2}]
    }
    set channel_top [expr {$line_y - 1.2 + 0.3}]

    # series links, alternately right and left
    foreach {first second terminal} {r0 r1 S r1 r2 D r2 r3 S} {
        lassign [terminal_via $first $terminal] x1 y1
        lassign [terminal_via $second $terminal] x2 y2
        wire m2 0.3 $x1 $y1 $x2 $y2
    }

    # every gate of the strips on one line up to vdd
    set gate_x [lindex [pin r0 G] 0]
    foreach k {0 1 2 3} {
        terminal_via r$k G
    }
    drop vdd $gate_x [lindex [pin r0 G] 1]

    # r3 to vss, which also ties the ring; s leaves r0 to the left of the ring
    lassign [terminal_via r3 D] vx vy
    tie_pad vss $vx [expr {[lindex $inner 3] - 0.05}] [expr {$ring_top + 0.05}]
    drop vss $vx $vy
    lassign [terminal_via r0 D] sx sy
    set s_x [expr {[lindex $inner 0] - $ring_width - 1.0}]
    wire m2 0.3 $sx $sy $s_x $sy
    drop s $s_x $sy

    # start-up pull-down of bp
    foreach {terminal net} {D bp G x S vss} {
        lassign [terminal_via ms $terminal] px py
        drop $net $px $py
    }

    guard_ring vss {*}$inner

    # nmos group: m1 (bn), m2a..d (bp, source s), msn (x)
    set array_y [expr {$channel_top + 2.5}]
    set nmos [mirror_array units {1 4 1} drains {bn bp x} gate bn_gate source {vss s vss} \
        w 2.0 l 10.0 x 4.0 y $array_y prefix n]
    lassign [enclose_array $nmos vss] nmos_ring
    foreach {bus net} {bn_gate bn bn bn bp bp x x s s vss vss} {
        bus_drop $nmos $bus $net
    }

    # pmos pair: mp1 (bp), mp2 (bn)
    set well_margin [expr {$margin + $ring_width + 0.62}]
    set pmos_x [expr {[lindex $nmos_ring 2] + 3.0 + $well_margin + 1.8}]
    set pmos [mirror_array device sg13_hv_pmos units {1 1} drains {bp bn} gate bp_gate source vdd \
        w 2.0 l 20.0 x $pmos_x y $array_y prefix p]
    lassign [enclose_array $pmos vdd n] pmos_ring
    foreach {bus net} {bp_gate bp bp bp bn bn vdd vdd} {
        bus_drop $pmos $bus $net
    }

    # start-up pull-up of x, in its own well
    set pull_x [expr {[lindex $pmos_ring 2] + 0.62 + 3.0 + $well_margin}]
    device mpu sg13_hv_pmos $pull_x [expr {$array_y + 1.0}] w 0.5 l 2.0 {*}$plain
    lassign [extent mpu] left bottom right top
    set pull_inner [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]
    foreach {terminal net} {G vdd S vdd D x} {
        lassign [terminal_via mpu $terminal] px py
        if {$terminal eq "S"} {
            tie_pad vdd $px [expr {[lindex $pull_inner 1] - $ring_width - 0.05}] \
                [expr {[lindex $pull_inner 1] + 0.05}]
        }
        drop $net $px $py
    }
    guard_ring vdd {*}$pull_inner n

    # channel lines and ports
    dict for {net line_y} $lines {
        set xs [dict get $reach $net]
        wire m5 0.6 [tcl::mathfunc::min {*}$xs] $line_y [tcl::mathfunc::max {*}$xs] $line_y
    }
    foreach net {vdd vss bp bn} {
        port_label $net m5 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] + 1.0}] [dict get $lines $net]
    }

    # inner nets named for the extraction and check_centroid, not ports
    foreach net {s x} {
        set label_x [snap [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] + 1.0}]]
        set label_y [snap [dict get $lines $net]]
        box values ${label_x}um ${label_y}um ${label_x}um ${label_y}um
        label $net c m5
    }

    finish_cell loop_bias
    puts "loop_bias: nmos [dict get $nmos pattern], pmos [dict get $pmos pattern]"
} problem]} {
    puts stderr "loop_bias: $problem"
    exit 1
}
exit 0
