source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell ota_red
    set nmos {device sg13_hv_nmos}
    set pmos {device sg13_hv_pmos}

    # shelves bottom to top, the capacitor beside them from the foot up
    set arrays [stack_arrays [list \
        [list [list mirror_array [concat $pmos {w 0.4 l 30 units {1 1} rows 2 gate d2 drains {d2 f1} source vdd prefix mirror_d2_}] vdd n] \
            [list mirror_array [concat $nmos {w 3 l 10 units {1} gate bn drains {tail} source vss prefix tail_}] vss p]] \
        [list [list mirror_array [concat $nmos {w 0.4 l 20 units {1} gate fl drains {fl} source vss prefix floor_}] vss p] \
            [list mirror_array [concat $pmos {w 0.5 l 20 units {1} gate bp drains {vr} source vdd prefix bias_}] vdd n 0.3]] \
        [list [list mirror_array [concat $nmos {w 20 l 1.2 units {2 4} gate f1 drains {f1 gate} source fl prefix sink_}] vss p] \
            [list mirror_array [concat $nmos {w 1 l 10 units {8 1} gate vr drains {vr x} source vss prefix replica_}] vss p]] \
        [list [list mirror_array [concat $pmos {w 0.4 l 30 units {1 2} gate d1 drains {d1 gate} source vdd prefix mirror_d1_}] vdd n]] \
        [list [list matched_pair [concat $nmos {w 10 l 2 units 4 rows 2 gates {vset we} drains {d1 d2} source tail prefix pair_}] vss p]]]]

    set trunks [side_channel $arrays {gate x vdd vss vset we bp bn tail d1 d2 f1 fl vr}]
    set bottom [tcl::mathfunc::min {*}[lmap array $arrays {lindex [dict get $array outline] 1}]]
    set capacitor [channel_capacitor $trunks gate x [list size 23 columns 5 rows 5 y $bottom]]

    # ports, in the schematic's order, at the foot of the cell
    set foot [expr {min([lindex [dict get $capacitor box] 1], $bottom) - 1.0}]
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
