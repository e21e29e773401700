# integrator_capacitors INNER DEVICE W L BODY PORT_Y: the MIM array above the
# ring, its vc exit over the dummy, and the trim switches right of the array,
# each below its own trim group; returns {caps switches}
#
# Bit 0 is one small unit of about half the weight of bit 1, so that each
# step of the four binary groups is split in two.  The unit of bit 1 is larger
# than the others, because its tap and switch take a larger share of it.
proc integrator_capacitors {inner device w l body port_y} {
    set sizes {1.36 1.72 1.6 1.56 1.56}
    set exit_x [expr {([lindex [pin mdum D] 0] + [lindex [pin mdum S] 0]) / 2.0}]
    set caps [cap_array base 32 size 1.6 exit_x $exit_x bottom [expr {[lindex $inner 3] - 0.6}]]

    set group_pitch [expr {[dict get $caps geometry pitch] + 1.0}]
    set switches [trim_switches $device $w $l 5 [expr {[lindex [dict get $caps box] 2] + 1.5}] 0.3 \
        $body $port_y $group_pitch]
    trim_array $caps trims {1 1 2 4 8} sizes $sizes taps [dict get $switches drains]
    return [list $caps $switches]
}

# route_vc CAPS VC_Y: every diffusion of vc up to one metal2 line, and the
# array exit down to it
proc route_vc {caps vc_y} {
    lassign [dict get $caps vc] exit_x exit_y
    set drops {}
    foreach {instance terminal} {mcas S mdum D mdum S mrst D} {
        lappend drops [terminal_via $instance $terminal]
    }
    wire m2 0.3 $exit_x $exit_y $exit_x $vc_y
    wire m2 0.3 [lindex $drops 0 0] $vc_y [lindex $drops end 0] $vc_y
    foreach point $drops {
        lassign $point px py
        wire m2 0.3 $px $py $px $vc_y
    }
}

# drop_ports PORT_Y {NAME INSTANCE TERMINAL ...}: metal2 from each terminal
# down to PORT_Y; returns NAME -> {m2 x y}
proc drop_ports {port_y terminals} {
    set ports {}
    foreach {name instance terminal} $terminals {
        lassign [terminal_via $instance $terminal] px py
        wire m2 0.3 $px $py $px $port_y
        dict set ports $name [list m2 $px $port_y]
    }
    return $ports
}
