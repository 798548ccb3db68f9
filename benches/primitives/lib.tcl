namespace eval pb {}

# the bandgap benches' library: env, figure, files, pd_rs0 and the
# .spiceinit lines of signoff's own runs
source [file join [file dirname [info script]] .. bandgap bench.tcl]

# the sweep entry of a cell: primitive and parameters
proc pb::entry {cell} {
    set sweep {}
    source [file join $bg::root sweeps primitives.tcl]
    foreach e $sweep {
        if {[lindex $e 0] eq $cell} { return [lrange $e 1 2] }
    }
    error "the sweep (sweeps/primitives.tcl) has no cell $cell"
}
