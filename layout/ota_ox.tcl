source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell ota_ox
    set nmos {device sg13_hv_nmos}
    set pmos {device sg13_hv_pmos}

    # Shelves bottom to top, the capacitor beside them from the foot up.  The
    # tail mt is drawn as four units of the size of mrs, so that the two are
    # one 4:1 mirror of bp.
    set arrays [stack_arrays [list \
        [list [list mirror_array [concat $nmos {w 0.6 l 60 units {1 1} rows 2 gate d2 drains {d2 e2} source vss prefix load_d2_}] vss p]] \
        [list [list mirror_array [concat $nmos {w 0.6 l 60 units {1 1} rows 2 gate d1 drains {d1 e1} source vss prefix load_d1_}] vss p]] \
        [list [list mirror_array [concat $pmos {w 0.75 l 20 units {4 1} gate bp drains {tail vr} source vdd prefix bias_}] vdd n]] \
        [list [list mirror_array [concat $nmos {w 1 l 10 units {8 1} gate vr drains {vr x} source vss prefix replica_}] vss p]] \
        [list [list matched_pair [concat $pmos {w 5 l 4 units 2 rows 2 gates {vset we} drains {d1 d2} source tail prefix pair_}] tail n] \
            [list mirror_array [concat $nmos {w 20 l 0.9 units {2 4} gate f1 drains {f1 gate} source fl prefix sink_}] vss p 0.8] \
            [list mirror_array [concat $pmos {w 0.4 l 30 units {1 1} rows 2 gate e1 drains {e1 f1} source vdd prefix mirror_e1_}] vdd n 3.8]] \
        [list [list mirror_array [concat $pmos {w 0.4 l 30 units {1 2} gate e2 drains {e2 gate} source vdd prefix mirror_e2_}] vdd n]] \
        [list [list mirror_array [concat $nmos {w 0.5 l 20 units {1} gate fl drains {fl} source vss prefix floor_}] vss p]]]]

    set trunks [side_channel $arrays {gate x vdd vss vset we bp tail d1 d2 e1 e2 f1 fl vr}]
    set bottom [tcl::mathfunc::min {*}[lmap array $arrays {lindex [dict get $array outline] 1}]]
    set capacitor [channel_capacitor $trunks gate x [list size 23 columns 5 rows 5 y $bottom]]

    # ports, in the schematic's order, at the foot of the cell
    set foot [expr {min([lindex [dict get $capacitor box] 1], $bottom) - 1.0}]
    label_trunks $trunks {vdd vss vset we gate bp} $foot

    finish_cell ota_ox
    foreach array $arrays {
        puts "ota_ox: [lindex [dict get $array instances] 0] pattern [dict get $array pattern]"
    }
} problem]} {
    puts stderr "ota_ox: $problem"
    exit 1
}
exit 0
