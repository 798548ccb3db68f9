# magic exits 0 after a tcl error, so every error ends the run with exit 1
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {![info exists ::env(DORIC_CELL)] || $::env(DORIC_CELL) eq ""} {
        error "sweeps/build.tcl: DORIC_CELL names no cell"
    }
    set cell $::env(DORIC_CELL)
    source [file join $root sweeps primitives.tcl]
    set found {}
    foreach entry $sweep {
        if {[lindex $entry 0] eq $cell} {
            set found $entry
            break
        }
    }
    if {$found eq ""} {
        error "sweeps/build.tcl: $cell is no cell of the sweep (sweeps/primitives.tcl)"
    }
    lassign $found cell prim params
    lappend auto_path [file join $root doric]
    package require doric
    set doric::build build
    doric::$prim $cell $params
} err]} {
    puts stderr $err
    exit 1
}
exit 0
