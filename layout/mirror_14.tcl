source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell mirror_14
    set array [mirror_array device sg13_hv_pmos units {1 4} drains {d0 d1} gate g source vdd w 2.0 l 2.0]
    enclose_array $array vdd n
    label_buses $array
    finish_cell mirror_14
    puts "mirror_14: pattern [dict get $array pattern], pitch [dict get $array pitch]"
} problem]} {
    puts stderr "mirror_14: $problem"
    exit 1
}
exit 0
