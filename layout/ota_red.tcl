source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell ota_red
    set nmos {device sg13_hv_nmos}
    set pmos {device sg13_hv_pmos}

    # Shelves bottom to top, the capacitors beside them from the foot up, c2
    # nearer the channel and cg behind it.  The followers mfs and mfw stand
    # as a pair on their common drain vdd, drawn as the source of the array.
    # The tail mt is drawn as twenty units of the size of mrs, mrd and msk,
    # so that the four are one mirror of bp.  The dummies of the lead and of
    # md stand on vss and vdd, off the output gate, and the track next to
    # gate in the lead is r, which follows gate through the diode mrr.
    set arrays [stack_arrays [list \
        [list [list matched_pair [concat $pmos {w 10 l 0.8 units 6 rows 2 gates {sset swe} drains {a gate} source tail prefix pair_}] vdd n] \
            [list mirror_array [concat $nmos {w 6 l 8 units {2 2} rows 2 gate d1 drains {d1 gate} source vss prefix mirror_}] vss p] \
            [list matched_pair [concat $nmos {w 5 l 10 units 2 rows 2 gates {vset we} drains {sset swe} source vdd prefix follower_}] vss p 2.8] \
            [list mirror_array [concat $pmos {w 10 l 1 units {4} gate sc drains {d1} source a prefix cascode_}] a n 11.1]] \
        [list [list mirror_array [concat $pmos {w 10 l 1 units {2} gate sc drains {s} source gate dummy vdd prefix detector_}] vdd n] \
            [list mirror_array [concat $nmos {w 1 l 10 units {17 1 4} spares 2 rows 3 gate r drains {r x y} source gate dummy vss prefix lead_}] vss p] \
            [list mirror_array [concat $nmos {w 1 l 10 units {1 16} spares 1 rows 3 gate s drains {s t} source vss prefix copy_}] vss p 7.2]] \
        [list [list mirror_array [concat $pmos {w 0.5 l 20 units {24 1 1 1} rows 3 gate bp drains {tail r d1 t} source vdd prefix bias_}] vdd n]] \
        [list [list mirror_array [concat $nmos {w 0.3 l 60 units {1} gate vset drains {sc} source vdd prefix shifter_}] vss p] \
            [list mirror_array [concat $pmos {w 0.3 l 4 units {1} gate t drains {we} source vdd prefix settle_}] vdd n 0.3] \
            [list mirror_array [concat $nmos {w 2 l 40 units {2 2 2} rows 2 gate bn drains {sset swe sc} source vss prefix sink_}] vss p]] \
        [list [list mirror_array [concat $pmos {w 0.3 l 80 units {1} gate t drains {t} source vdd prefix load_}] vdd n]]]]

    set trunks [side_channel $arrays {x y gate r d1 vdd vss bp bn vset we sset swe sc tail a s t}]
    set bottom [tcl::mathfunc::min {*}[lmap array $arrays {lindex [dict get $array outline] 1}]]

    set lag [lead_capacitors $trunks $bottom]

    # ports, in the schematic's order, at the foot of the cell
    set foot [expr {min([lindex [dict get $lag box] 1], $bottom) - 1.0}]
    label_trunks $trunks {vdd vss vset we gate bp bn} $foot

    finish_cell ota_red
    foreach array $arrays {
        puts "ota_red: [lindex [dict get $array instances] 0] pattern [dict get $array pattern]"
    }
} problem]} {
    puts stderr "ota_red: $problem"
    exit 1
}
exit 0
