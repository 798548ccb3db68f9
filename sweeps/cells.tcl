# one cell a line, for the makefile; any fault in the sweep exits 1
if {[catch {
    source [file join [file dirname [file normalize [info script]]] primitives.tcl]
    if {![info exists sweep] || [llength $sweep] == 0} {
        error "the sweep lists no cell"
    }
    set seen {}
    foreach entry $sweep {
        if {[llength $entry] != 3} {
            error "entry {$entry} is not {cell primitive params}"
        }
        set cell [lindex $entry 0]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "'$cell' is not a cell name"
        }
        if {$cell in $seen} {
            error "cell $cell is listed twice"
        }
        lappend seen $cell
    }
    puts [join $seen \n]
} err]} {
    puts stderr "sweeps/primitives.tcl: $err"
    exit 1
}
