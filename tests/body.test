namespace eval body {}

# kit resistors of a subckt
proc body::resistors {file} {
    lassign [dt::subckt $file] ports devices
    set out {}
    foreach d $devices {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)} $d -> n a b c m]} {
            lappend out [list $n $a $b $c $m]
        }
    }
    if {![llength $out]} { error "$file holds no resistor of the kit" }
    return [list $ports $out]
}

# units off the body net
proc body::off {file bodynet} {
    lassign [body::resistors $file] ports res
    set out {}
    foreach r $res {
        if {[lindex $r 3] ne $bodynet} { lappend out "[lindex $r 0] body on [lindex $r 3]" }
    }
    return $out
}

# extract from the gds: signoff's lvs compares the resistors as two-pin
# devices and does not see the third pin
foreach e [dt::entries res_array] {
    lassign $e cell prim params
    set bodynet [dict get $params body]
    test body-$cell "$cell: every unit's third pin on $bodynet, as many units as the view" -body {
        set f [dt::extract $cell [file join $doric::build ext] [file join build gds $cell.gds]]
        set n [llength [lindex [body::resistors $f] 1]]
        lassign [dt::subckt [file join build spice $cell.spice]] vports vdev
        set out [body::off $f $bodynet]
        if {$n != [llength $vdev]} { lappend out "$n units extracted, [llength $vdev] in the view" }
        set out
    } -result {}
}

# the check's own cases
proc body::write {name text} {
    set f [file join $doric::build $name.spice]
    set fh [open $f w]
    puts $fh $text
    close $fh
    return $f
}

test body-off "a unit with its body off the body net is named" -body {
    body::off [body::write off ".subckt c A1 A2 B1 B2 VSS
X0 A1 A2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1
X1 B1 B2 a_1_2# sky130_fd_pr__res_xhigh_po_0p35 l=1
.ends"] VSS
} -result {{X1 body on a_1_2#}}

test body-on "units all on the body net pass" -body {
    body::off [body::write on ".subckt c A1 A2 B1 B2 VDD
X0 A1 A2 VDD sky130_fd_pr__res_generic_pd w=0.42 l=3
X1 B1 B2 VDD sky130_fd_pr__res_generic_pd w=0.42 l=3
.ends"] VDD
} -result {}

test body-none "a netlist with no resistor fails" -body {
    body::off [body::write none ".subckt c A1 A2 B1 B2 VSS\n.ends"] VSS
} -returnCodes error -match glob -result {*holds no resistor*}

test body-missing "a missing netlist fails" -body {
    body::off [file join $doric::build no_such.spice] VSS
} -returnCodes error -match glob -result {couldn*t open*}
