source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell mirror_11
    set array [mirror_array units {2 2} drains {d0 d1} rows 2 gate g source vss w 2.0 l 2.0]
    enclose_array $array vss
    label_buses $array
    finish_cell mirror_11
    puts "mirror_11: pattern [dict get $array pattern], pitch [dict get $array pitch]"
} problem]} {
    puts stderr "mirror_11: $problem"
    exit 1
}
exit 0
