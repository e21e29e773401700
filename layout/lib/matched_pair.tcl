# matched_pair ?device sg13_hv_nmos? ?w 5? ?l 10? ?units 2? ?rows 2?
#               ?gates {g1 g2}? ?drains {d1 d2}? ?source s? ?x 0? ?y 0? ?prefix u?
#               ?dummy {}?
#
# Input pair of two devices of units equal units each, on a common source.
# With two rows the units stand cross-coupled (A B over B A), so that every
# unit of either device has one dummy and two units of the other device
# beside it.  Both drains reach their buses through risers of one length
# and tracks of one length, and their buses stand at opposite sides.  The
# dummies stand on the net dummy, by default the source.
proc matched_pair {args} {
    set options [dict merge {device sg13_hv_nmos w 5.0 l 10.0 units 2 rows 2
        gates {g1 g2} drains {d1 d2} source s x 0 y 0 prefix u dummy {}} $args]
    dict with options {}
    if {[llength $gates] != 2 || [llength $drains] != 2} {
        error "matched_pair needs two gate nets and two drain nets"
    }
    set pattern [unit_array::pattern [list $units $units] $rows]
    set array [unit_array $device $w $l $pattern $gates $drains $source $x $y $prefix $dummy]
    dict set array pattern $pattern
    return $array
}
