namespace eval vt {}

# subckt ports against lef pins
proc vt::ports {cell} {
    set spice [file join build spice $cell.spice]
    set lef [file join build lef $cell.lef]
    foreach f [list $spice $lef] {
        if {![file isfile $f]} { return "no view $f" }
    }
    set ports [lindex [dt::subckt $spice] 0]
    set pins [dt::lef_pins $lef]
    if {![llength $ports]} {
        return "$spice has no .subckt ports"
    }
    if {$ports ne $pins} {
        return ".subckt ports {$ports}, LEF pins {$pins}"
    }
    return ok
}

set sweep [dt::sweep]
test views-sweep-read "the sweep lists cells" -body {
    expr {[llength $sweep] > 0}
} -result 1

foreach entry $sweep {
    set cell [lindex $entry 0]
    test views-$cell-ports "$cell: .subckt ports equal the LEF's PIN order" \
        -body [list vt::ports $cell] -result ok
}

cleanupTests
