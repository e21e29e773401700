source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell loop_ox
    loop_cell integrator_ox ota_ox {vdd vss vset we bp bn vsink} \
        {vc vpre rst rst_n trim_n0 trim_n1 trim_n2 trim_n3 trim_n4}
    finish_cell loop_ox
} problem]} {
    puts stderr "loop_ox: $problem"
    exit 1
}
exit 0
