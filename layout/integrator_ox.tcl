source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell integrator_ox
    set plain {guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}

    # input devices, gates at the bottom, vc side at the top
    device mcas sg13_hv_nmos 0.9 0.9 w 2.0 l 10.0 {*}$plain
    device mdum sg13_hv_pmos [expr {[lindex [extent mcas] 2] + 0.7}] 0.9 w 0.2 l 0.6 {*}$plain
    device mrst sg13_hv_pmos [lindex [extent mdum] 2] 0.9 w 0.3 l 1.0 {*}$plain

    # one well for the reset switch and its dummy, tied to vpre on its right.
    # The narrow devices leave too short a well for a tie (Act.d), so the well
    # grows upward until the tie holds two contacts.
    lassign [extent mdum] well_left
    lassign [lrange [extent mrst] 1 3] well_bottom mrst_right well_top
    set tie_length [expr {2 * 0.12 + 2 * 0.16 + 0.18}]
    set well_top [expr {max($well_top, $well_bottom + 2 * 0.62 + $tie_length)}]
    set tie_x [expr {$mrst_right - 0.62 + 0.7}]
    set tie_low [expr {$well_bottom + 0.62}]
    set tie_high [expr {$well_top - 0.62}]
    set well_right [expr {$tie_x + 0.2 + 0.62}]
    rect nwell $well_left $well_bottom $well_right $well_top
    rect hvnsd [expr {$tie_x - 0.2}] $tie_low [expr {$tie_x + 0.2}] $tie_high
    rect hvnsc [expr {$tie_x - 0.08}] [expr {$tie_low + 0.12}] [expr {$tie_x + 0.08}] [expr {$tie_high - 0.12}]
    wire m1 0.3 $tie_x $tie_low $tie_x $tie_high

    set vc_y [expr {[lindex [extent mcas] 3] + 0.3}]
    set inner [list 0 0 [expr {$well_right + 0.72}] [expr {$vc_y + 0.5}]]
    set port_y [expr {[lindex $inner 1] - 1.5}]

    # capacitor array above, trim switches right of it
    lassign [integrator_capacitors $inner sg13_hv_pmos 0.3 1.0 nwell $port_y] caps switches

    guard_ring vss {*}$inner

    route_vc $caps $vc_y
    lassign [dict get $caps vc] exit_x exit_y

    # inputs leave through the bottom of the ring
    set ports [drop_ports $port_y {we mcas D vcas mcas G rst mdum G rst_n mrst G}]

    # vpre across the ring to the switch sources and to both well ties.  The
    # wells sit at vpre, so the junctions on vc and on a floating trim plate
    # see no more than the swing, and their leakage onto vc stays small.
    lassign [terminal_via mrst S] px py
    lassign [dict get $switches source] source_x source_y
    wire m2 0.3 $px $py $px $source_y $source_x $source_y

    lassign [dict get $switches tie] tie_left tie_y
    set well_x [expr {$tie_left - 0.9}]
    set well_y [expr {$tie_low + 0.15}]
    via via1 $tie_x $well_y
    wire m2 0.3 $tie_x $source_y $tie_x $well_y $well_x $well_y $well_x $tie_y
    via via1 $well_x $tie_y
    wire m1 0.3 $well_x $tie_y $tie_left $tie_y

    # ports, in the schematic's order
    port_label vss m5 {*}[dict get $caps net_label]
    port_label we {*}[dict get $ports we]
    port_label vcas {*}[dict get $ports vcas]
    port_label vc m2 $exit_x [expr {$exit_y - 0.6}]
    port_label vpre m2 $source_x $source_y
    port_label rst {*}[dict get $ports rst]
    port_label rst_n {*}[dict get $ports rst_n]
    foreach gate [dict get $switches gates] bit {0 1 2 3 4} {
        port_label trim_n$bit m2 {*}$gate
    }

    finish_cell integrator_ox
    puts "integrator_ox: [dict get $caps dummies] dummy units"
} problem]} {
    puts stderr "integrator_ox: $problem"
    exit 1
}
exit 0
