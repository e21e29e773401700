# A number is a plain decimal with an optional exponent and at most one
# SPICE scale letter (f p n u m). Tcl's own test would also take NaN, Inf,
# hexadecimal and surrounding blanks.
proc read_number {text what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?([fpnum]?)$} $text -> - - scale]} {
        error "$what '$text' is not a number"
    }
    set value [string range $text 0 end-[string length $scale]]
    set factors {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    return [expr {double($value) * [dict get $factors $scale]}]
}

proc read_positive {text what} {
    set value [read_number $text $what]
    if {$value <= 0} {
        error "$what must be above zero, not '$text'"
    }
    return $value
}

proc run_command {program body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$program: $message"
        exit 1
    }
}

proc run_as_command {} {
    global argv0
    return [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]}]
}
