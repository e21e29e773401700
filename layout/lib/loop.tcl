namespace eval loop {
    # space between the OTA's foot and the integrator's ports, and between
    # the two cells and the outer ring
    variable strip 1.0
    variable jog_pitch 0.8
    variable ring_margin 2.0

    # the integrators draw their ring with its inner edge on x 0, so the
    # middle of its left side is a vss tap clear of every other metal
    variable integrator_tap {-0.23 2.0}

    # the cell being drawn, because getcell leaves Magic's own cell on the last one read
    variable top
}

# place_cell CELL INSTANCE X Y ?ORIENTATION?: a built cell as a subcell,
# its own origin at X Y, in one of getcell's orientations
proc place_cell {cell instance x y args} {
    variable ::loop::top
    set before [cellname list childinst $top]
    getcell $cell {*}$args child 0 0 parent [snap $x]um [snap $y]um
    set placed [lmap use [cellname list childinst $top] {
        if {$use in $before} continue
        set use
    }]
    if {[llength $placed] != 1} {
        error "$cell was not placed"
    }
    select cell $placed
    identify $instance
    select clear
    return [extent $instance]
}

# port_point INSTANCE PORT: the centre of a port label of a subcell
proc port_point {instance port} {
    box values -1000um -1000um -1000um -1000um
    findlabel $instance/$port
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000 && $y1 == -1000} {
        error "no port $port on $instance"
    }
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# loop_cell INTEGRATOR OTA OTA_PORTS INTEGRATOR_PORTS: the OTA at the origin
# and the integrator turned over below it, the integrator's vcas straight
# below the foot of the OTA's gate trunk
#
# The OTA's ports stand at the feet of metal4 trunks at one side of its
# arrays, and no other metal4 stands above or below a trunk inside the OTA,
# so a trunk can be carried down into the strip between the cells or up to
# the ring.  The ports are labelled where the subcells have them.
proc loop_cell {integrator ota ota_ports integrator_ports} {
    variable ::loop::strip
    variable ::loop::jog_pitch
    variable ::loop::ring_margin
    variable ::loop::integrator_tap
    variable ::loop::top
    set top [cellname list self]

    lassign [place_cell $ota xota 0 0] ota_left ota_bottom ota_right ota_top
    lassign [port_point xota gate] gate_x gate_y

    # The integrator is placed once to find its ports, then again so that its
    # port ends clear the OTA by the strip with room for two jogs.
    place_cell $integrator xint 0 0 180
    lassign [port_point xint vcas] vcas_x vcas_y
    set own_top [lindex [extent xint] 3]
    select cell xint
    delete
    select clear
    set jogs_y [list [expr {$ota_bottom - $strip - 0.2}] [expr {$ota_bottom - $strip - 0.2 - $jog_pitch}]]
    set base_y [expr {[lindex $jogs_y end] - 0.2 - $strip - $own_top}]
    set base_x [expr {$gate_x - $vcas_x}]
    lassign [place_cell $integrator xint $base_x $base_y 180] int_left int_bottom int_right int_top

    # cascode gate, straight down from the gate trunk
    lassign [port_point xint vcas] vcas_x vcas_y
    if {abs($vcas_x - $gate_x) > 0.001} {
        error "vcas at x $vcas_x is not below gate at x $gate_x"
    }
    wire m4 0.4 $gate_x $gate_y $gate_x $vcas_y
    stack $vcas_x $vcas_y 2 4

    # electrode and vss across the strip on metal3 jogs
    lassign $integrator_tap tap_x tap_y
    set tap [list [snap [expr {$base_x - $tap_x}]] [snap [expr {$base_y - $tap_y}]]]
    stack {*}$tap 1 4
    foreach net {we vss} jog_y $jogs_y target [list [port_point xint we] $tap] {
        lassign [port_point xota $net] from_x from_y
        lassign $target to_x to_y
        wire m4 0.4 $from_x $from_y $from_x $jog_y
        stack $from_x $jog_y 3 4
        wire m3 0.4 $from_x $jog_y $to_x $jog_y
        stack $to_x $jog_y 3 4
        wire m4 0.4 $to_x $jog_y $to_x $to_y
    }
    lassign [port_point xint we] we_x we_y
    stack $we_x $we_y 2 4

    # outer ring, tied at its top through the OTA's vss trunk
    set inner [list [expr {min($ota_left, $int_left) - $ring_margin}] [expr {$int_bottom - $ring_margin}] \
        [expr {max($ota_right, $int_right) + $ring_margin}] [expr {$ota_top + $ring_margin}]]
    lassign [port_point xota vss] vss_x vss_y
    set ring_top [expr {[lindex $inner 3] + $::guard_ring::width}]
    rect m4 [expr {$vss_x - 0.25}] $vss_y [expr {$vss_x + 0.25}] $ring_top
    add_anchor vss m4 [expr {$vss_x - 0.25}] $vss_y [expr {$vss_x + 0.25}] $ring_top
    guard_ring vss {*}$inner

    # ports
    foreach port $ota_ports {
        port_label $port m4 {*}[port_point xota $port]
    }
    foreach port $integrator_ports {
        port_label $port m2 {*}[port_point xint $port]
    }
}
