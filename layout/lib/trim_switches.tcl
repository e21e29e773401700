# trim_switches DEVICE W L COUNT X Y BODY PORT_Y ?PITCH?
#
# A row of switches mt0, mt1, ... from (X, Y), gates at the bottom, PITCH apart
# (packed when 0).  Drains end on metal3 pads (the tap points of trim_array),
# sources join on a metal2 line above the row, and gate lines run down to PORT_Y.  BODY is nwell (pmos, one
# well) or substrate (nmos); its tie strip runs under the gates.
proc trim_switches {device w l count x y body port_y {pitch 0}} {
    set switches {}
    for {set bit 0} {$bit < $count} {incr bit} {
        device mt$bit $device $x $y w $w l $l guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
        lappend switches mt$bit
        set packed [expr {[lindex [extent mt$bit] 2] + 0.3}]
        if {$pitch > 0 && $x + $pitch < $packed} {
            error "trim switches $pitch um apart overlap"
        }
        set x [expr {$pitch > 0 ? $x + $pitch : $packed}]
    }
    set left [lindex [extent mt0] 0]
    lassign [lrange [extent [lindex $switches end]] 2 3] right top

    # tie strip under the gates
    set margin [expr {$body eq "nwell" ? 0.62 : 0}]
    set tie_y [expr {[lindex [pin mt0 G] 1] - 0.6}]
    set tie_left [expr {$left + $margin}]
    set tie_right [expr {$right - $margin}]
    if {$body eq "nwell"} {
        rect nwell $left [expr {$tie_y - 0.2 - 0.62}] $right $top
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $tie_left [expr {$tie_y - 0.2}] $tie_right [expr {$tie_y + 0.2}]
    rect m1 $tie_left [expr {$tie_y - 0.15}] $tie_right [expr {$tie_y + 0.15}]
    rect $contact [expr {$tie_left + 0.12}] [expr {$tie_y - 0.08}] \
        [expr {$tie_right - 0.12}] [expr {$tie_y + 0.08}]

    # drains up, sources to a common line, gates down.  On a narrow switch the
    # drain pads are lifted clear of the gate, and the source line clears them.
    set drains {}
    set sources {}
    set gates {}
    set source_y [expr {$top - $margin + 0.4}]
    foreach name $switches {
        lassign [terminal_via $name D] dx dy
        stack $dx $dy 1 3
        lappend drains [list $dx $dy]
        set source_y [expr {max($source_y, $dy + 0.2 + 0.21 + 0.15)}]
        lappend sources [terminal_via $name S]
    }
    foreach name $switches source $sources {
        lassign $source sx sy
        wire m2 0.3 $sx $sy $sx $source_y

        lassign [pin $name G] gx gy
        via via1 $gx $gy
        wire m2 0.3 $gx $gy $gx $port_y
        lappend gates [list $gx $port_y]
    }
    set first_source [lindex [pin mt0 S] 0]
    set last_source [lindex [pin [lindex $switches end] S] 0]
    wire m2 0.3 $first_source $source_y $last_source $source_y

    return [dict create drains $drains gates $gates source [list $first_source $source_y] \
        tie [list $tie_left $tie_y]]
}
