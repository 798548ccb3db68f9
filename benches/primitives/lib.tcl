namespace eval pb {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # .spiceinit lines of signoff's own runs
    variable init {
        "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
}

# the sizing's library: pd_rs0, files
source [file join [file dirname [info script]] .. .. sizing lib.tcl]
interp alias {} pb::slurp {} size::slurp
interp alias {} pb::spit {} size::spit

proc pb::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (signoff run sets it)"
    }
    return $::env($name)
}

# the sweep entry of a cell: primitive and parameters
proc pb::entry {cell} {
    variable root
    set sweep {}
    source [file join $root sweeps primitives.tcl]
    foreach e $sweep {
        if {[lindex $e 0] eq $cell} { return [lrange $e 1 2] }
    }
    error "the sweep (sweeps/primitives.tcl) has no cell $cell"
}

# the one line 'NAME = number'
proc pb::figure {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines '$name = number' in the ngspice output, not 1"
    }
    set v [lindex $found 1]
    if {![regexp $pdrs0::number $v] || abs(double($v)) > 1e30} {
        error "the line '$name = $v' holds no number"
    }
    return [expr {double($v)}]
}
