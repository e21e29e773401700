source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell ota_ox
    set nmos {device sg13_hv_nmos}
    set pmos {device sg13_hv_pmos}

    # Shelves bottom to top, the capacitors beside them from the foot up, c2
    # nearer the channel and cg behind it.  The tail mt is drawn as ten units
    # of the size of mrs, mrd and mbs, so that the four are one mirror of bp.
    # The lead dummies stand on vss, off the output o, and the track next to
    # o is r, which follows o through the diode mrr.
    set arrays [stack_arrays [list \
        [list [list matched_pair [concat $pmos {w 10 l 0.6 units 8 rows 2 gates {vset we} drains {a o} source tail prefix pair_}] vdd n] \
            [list mirror_array [concat $nmos {w 6 l 8 units {2 2} rows 2 gate d1 drains {d1 o} source vss prefix mirror_}] vss p] \
            [list mirror_array [concat $pmos {w 10 l 1 units {2} gate vset drains {d1} source a prefix cascode_}] a n] \
            [list mirror_array [concat $nmos {w 2 l 2 units {1} gate t drains {we} source vsink prefix settle_}] vss p 1.0]] \
        [list [list mirror_array [concat $pmos {w 10 l 1 units {2} gate o drains {vss} source gate prefix buffer_}] gate n] \
            [list mirror_array [concat $nmos {w 1 l 10 units {16 1 4} rows 3 gate r drains {r x y} source o dummy vss prefix lead_}] vss p]] \
        [list [list mirror_array [concat $pmos {w 0.3 l 1 units {1} gate o drains {t} source tail prefix detector_}] vdd n] \
            [list mirror_array [concat $nmos {w 0.5 l 10 units {1} gate bn drains {t} source vss prefix sink_}] vss p 2.8]] \
        [list [list mirror_array [concat $pmos {w 0.5 l 20 units {10 1 1 2} spares 2 rows 4 gate bp drains {tail r d1 gate} source vdd prefix bias_}] vdd n]] \
        [list [list mirror_array [concat $nmos {w 0.3 l 40 units {1} gate t drains {t} source vsink prefix diode_}] vss p]]]]

    set trunks [side_channel $arrays {x y gate vdd t vss bp bn vsink vset we tail a d1 r o}]
    set bottom [tcl::mathfunc::min {*}[lmap array $arrays {lindex [dict get $array outline] 1}]]

    set lag [lead_capacitors $trunks $bottom]

    # ports, in the schematic's order, at the foot of the cell
    set foot [expr {min([lindex [dict get $lag box] 1], $bottom) - 1.0}]
    label_trunks $trunks {vdd vss vset we gate bp bn vsink} $foot

    finish_cell ota_ox
    foreach array $arrays {
        puts "ota_ox: [lindex [dict get $array instances] 0] pattern [dict get $array pattern]"
    }
} problem]} {
    puts stderr "ota_ox: $problem"
    exit 1
}
exit 0
