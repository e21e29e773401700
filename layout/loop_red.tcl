source [file join [file dirname [file normalize [info script]]] lib cell.tcl]

if {[catch {
    start_cell loop_red
    loop_cell integrator_red ota_red {vdd vss vset we bp bn} \
        {vc vpre rst rst_n trim0 trim1 trim2 trim3 trim4}
    finish_cell loop_red
} problem]} {
    puts stderr "loop_red: $problem"
    exit 1
}
exit 0
