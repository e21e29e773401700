# Run from the output folder; cells are written to build/mag below it.
source [file join [file dirname [file normalize [info script]]] .. .. layout lib cell.tcl]

proc case {name args} {
    start_cell $name
    set array [mirror_array w 2.0 l 2.0 gate g source vss {*}$args]
    label_buses $array
    finish_cell $name
    return $array
}

if {[catch {
    # common-centroid arrangements
    case good_1124 units {1 1 2 4} drains {d0 d1 d2 d3}
    case good_cross units {2 2} rows 2 drains {d0 d1}

    # d0 swapped with the d3 unit at the left end, and d1 moved to the right end
    case swapped_first units {1 1 2 4} drains {d0 d1 d2 d3} pattern {{0 2 3 3 1 3 2 3}}
    case swapped_last units {1 1 2 4} drains {d0 d1 d2 d3} pattern {{3 2 3 0 3 3 2 1}}

    # both devices exactly one pitch off, then one and a quarter
    case at_limit units {4 4} drains {d0 d1} pattern {{0 0 0 1 1 1 1 0}}
    case past_limit units {4 4} drains {d0 d1} pattern {{0 0 0 1 1 1 0 1}}

    # the same across rows
    case rows_at_limit units {2 4} rows 3 drains {d0 d1} pattern {{0 0} {1 1} {1 1}}
    case rows_past_limit units {2 6} rows 4 drains {d0 d1} pattern {{0 0} {1 1} {1 1} {1 1}}

    # two arrays in one cell, the second on its own gate above the first
    start_cell two_arrays
    set first [mirror_array w 2.0 l 2.0 gate g source vss units {1 1 2 4} drains {d0 d1 d2 d3} prefix first_]
    set second [mirror_array w 2.0 l 2.0 gate h source vss units {2 2} rows 2 drains {e0 e1} prefix second_ \
        y [expr {[lindex [dict get $first box] 3] + 2.0}]]
    label_buses $first
    label_buses $second
    finish_cell two_arrays

    # left dummy of the row removed
    start_cell missing_dummy
    set array [mirror_array w 2.0 l 2.0 gate g source vss units {1 1 2 4} drains {d0 d1 d2 d3}]
    label_buses $array
    select cell u0_0
    delete
    select clear
    finish_cell missing_dummy
} problem]} {
    puts "centroid cases failed: $problem"
    exit 1
}
puts "centroid cases done"
exit 0
