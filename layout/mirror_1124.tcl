source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell mirror_1124
    set array [mirror_array units {1 1 2 4} drains {d0 d1 d2 d3} gate g source vss w 2.0 l 2.0]
    enclose_array $array vss
    label_buses $array
    finish_cell mirror_1124
    puts "mirror_1124: pattern [dict get $array pattern], pitch [dict get $array pitch]"
} problem]} {
    puts stderr "mirror_1124: $problem"
    exit 1
}
exit 0
