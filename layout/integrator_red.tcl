source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell integrator_red
    set plain {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}

    # cascode in its own well, tied to its source (we) on its left
    set tie_x 1.52
    device mcas sg13_hv_pmos [expr {$tie_x + 0.2 + 0.5 - 0.62}] 0.9 w 2.0 l 10.0 {*}$plain
    lassign [extent mcas] well_left well_bottom well_right well_top
    set tie_low [expr {$well_bottom + 0.62}]
    set tie_high [expr {$well_top - 0.62}]
    rect nwell [expr {$tie_x - 0.2 - 0.62}] $well_bottom [expr {$well_left + 0.62}] $well_top
    rect hvnsd [expr {$tie_x - 0.2}] $tie_low [expr {$tie_x + 0.2}] $tie_high
    rect hvnsc [expr {$tie_x - 0.08}] [expr {$tie_low + 0.12}] [expr {$tie_x + 0.08}] [expr {$tie_high - 0.12}]
    wire m1 0.3 $tie_x $tie_low $tie_x $tie_high
    lassign [pin mcas D] px py
    wire m1 0.3 $tie_x $py $px $py

    # reset switch and its dummy
    device mdum sg13_hv_nmos [expr {$well_right + 0.7}] 0.9 w 0.2 l 0.5 {*}$plain
    device mrst sg13_hv_nmos [expr {[lindex [extent mdum] 2] + 0.6}] 0.9 w 0.3 l 1.0 {*}$plain

    set vc_y [expr {$well_top + 0.3}]
    set inner [list 0 0 [expr {[lindex [extent mrst] 2] + 0.6}] [expr {$vc_y + 0.5}]]
    set port_y [expr {[lindex $inner 1] - 1.5}]

    # capacitor array above, trim switches right of it
    lassign [integrator_capacitors $inner sg13_hv_nmos 1.0 2.0 substrate $port_y] caps switches

    guard_ring vss {*}$inner

    route_vc $caps $vc_y
    lassign [dict get $caps vc] exit_x exit_y

    # inputs leave through the bottom of the ring
    set ports [drop_ports $port_y {we mcas D vcas mcas G rst mrst G rst_n mdum G}]

    # vpre across the ring to the switch row, and the switch tie to the ring
    lassign [terminal_via mrst S] px py
    lassign [dict get $switches source] source_x source_y
    wire m2 0.3 $px $py $px $source_y $source_x $source_y

    lassign [dict get $switches tie] tie_left tie_y
    wire m1 0.3 [expr {[lindex $inner 2] + 0.23}] $tie_y $tie_left $tie_y

    # ports, in the schematic's order
    port_label vss m5 {*}[dict get $caps net_label]
    port_label we {*}[dict get $ports we]
    port_label vcas {*}[dict get $ports vcas]
    port_label vc m2 $exit_x [expr {$exit_y - 0.6}]
    port_label vpre m2 $source_x $source_y
    port_label rst {*}[dict get $ports rst]
    port_label rst_n {*}[dict get $ports rst_n]
    foreach gate [dict get $switches gates] bit {0 1 2 3 4} {
        port_label trim$bit m2 {*}$gate
    }

    finish_cell integrator_red
    puts "integrator_red: [dict get $caps dummies] dummy units"
} problem]} {
    puts stderr "integrator_red: $problem"
    exit 1
}
exit 0
