source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell pair_10
    set array [matched_pair w 5.0 l 10.0 units 2 rows 2 gates {g1 g2} drains {d1 d2} source s]
    lassign [enclose_array $array vss] outer tie
    port_label vss {*}$tie
    label_buses $array
    finish_cell pair_10
    puts "pair_10: pattern [dict get $array pattern], pitch [dict get $array pitch]"
} problem]} {
    puts stderr "pair_10: $problem"
    exit 1
}
exit 0
