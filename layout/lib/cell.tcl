namespace eval cell {
    variable library [file dirname [file normalize [info script]]]
}
foreach part {draw guard_ring cap_array trim_switches integrator unit_array mirror_array matched_pair shielded_route side_channel loop} {
    source [file join $cell::library $part.tcl]
}

# start_cell NAME: a fresh top cell, its views to be written under build/mag
proc start_cell {name} {
    file mkdir build/mag build/gds
    cd build/mag
    file delete -force $name.mag ../gds/$name.gds
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc finish_cell {name} {
    select top cell
    select clear

    # the kit names a device cell by a 30-bit hash of its parameters, and two
    # devices of different cells can share one, so each cell's own devices
    # carry its name; those of a placed subcell already carry the subcell's
    set own [list $name]
    foreach child [cellname list allcells] {
        if {[regexp {^(sg13_hv_nmos|sg13_hv_pmos|cap_cmim)_[A-Z0-9]{6}$} $child]} {
            cellname rename $child ${name}_$child
            lappend own ${name}_$child
        }
    }

    # Only this cell and its own devices are written.  Magic writes a placed
    # subcell's device that it has not read yet at the scale of an empty cell,
    # 10 nm, and so drops the odd 5 nm of its edges; the next build that reads
    # it makes a 0.3 um gate 0.29 um.
    writeall force {*}$own
    gds write ../gds/$name.gds
    foreach file [list $name.mag ../gds/$name.gds] {
        if {![file exists $file]} {
            error "[file tail $file] was not written"
        }
    }
    cd ../..
}
