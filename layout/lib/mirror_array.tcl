# mirror_array units {1 1 2 4} drains {d0 d1 d2 d3} ?device sg13_hv_nmos? ?w 2? ?l 2? ?rows 1?
#               ?gate g? ?source s? ?x 0? ?y 0? ?prefix u? ?pattern {}? ?spares 0?
#               ?dummy {}?
#
# Common-centroid current mirror: one device for each entry of units, with
# that many equal units, gates strapped to one net and sources to another, or
# with source a list, each device's source to its own net.
# The arrangement comes from unit_array::pattern unless a pattern is given.
# Spares are dummy sites inside the array, placed as the units of one more
# device, for unit counts that fill no number of rows.  The dummies stand on
# the net dummy, by default the first source.
proc mirror_array {args} {
    set options [dict merge {device sg13_hv_nmos w 2.0 l 2.0 rows 1 gate g source s
        x 0 y 0 prefix u pattern {} spares 0 dummy {}} $args]
    foreach key {units drains} {
        if {![dict exists $options $key]} {
            error "mirror_array needs $key"
        }
    }
    dict with options {}
    if {[llength $drains] != [llength $units]} {
        error "mirror_array has [llength $units] devices but [llength $drains] drain nets"
    }
    if {$pattern eq "" && $spares > 0} {
        set spare [llength $units]
        set pattern [lmap row [unit_array::pattern [concat $units $spares] $rows] {
            lmap k $row {expr {$k == $spare ? -1 : $k}}
        }]
    } elseif {$pattern eq ""} {
        set pattern [unit_array::pattern $units $rows]
    }
    set gates [lrepeat [llength $units] $gate]
    set array [unit_array $device $w $l $pattern $gates $drains $source $x $y $prefix $dummy]
    dict set array pattern $pattern
    return $array
}
