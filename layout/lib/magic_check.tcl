# magic_check::verdict NAME CELL SCRIPT: runs the check in SCRIPT, prints its
# verdict on the line that the wrapper reads, and leaves Magic
namespace eval magic_check {}

proc magic_check::verdict {name cell script} {
    if {[catch {uplevel 1 $script} verdict]} {
        if {![string match "$name *: FAIL *" $verdict]} {
            set verdict "$name $cell: FAIL [lindex [split $verdict \n] 0]"
        }
        puts "$name verdict: $verdict"
        exit 1
    }
    puts "$name verdict: $verdict"
    exit 0
}
