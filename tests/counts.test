namespace eval ct {}

# counts are literals worked by hand: a changed sweep entry fails its case
# until the count is worked again
proc ct::build {cell} {
    lassign [dt::entry $cell] cell prim params
    set full [doric::check_params $prim $params [set doric::${prim}_spec::spec]]
    dt::clear
    doric::$prim $cell $params
    return [list [dt::subckt [file join $doric::build spice $cell.spice]] $full]
}

# device line as {name terminals model params}
proc ct::split_device {line} {
    set w [regexp -all -inline {\S+} $line]
    set m [lsearch -regexp $w {^sky130_fd_pr__}]
    if {$m < 1} { error "no kit model in the device line: $line" }
    return [list [lindex $w 0] [lrange $w 1 [expr {$m - 1}]] [lindex $w $m] [lrange $w [expr {$m + 1}] end]]
}

# gr_ptap_min: a tap ring only, no kit device; ports {VSS}, no device line
test counts-gr_ptap_min "gr_ptap_min: ports {VSS}, no device line" -body {
    lassign [ct::build gr_ptap_min] sub full
    list [dict get $full kind] [dict get $full net] {*}$sub
} -result {ptap VSS VSS {}}

# tally by name, unit number dropped
proc ct::tally {devices} {
    set t [dict create]
    set names {}
    foreach l $devices {
        lassign [ct::split_device $l] name terms model params
        lappend names $name
        set class [regsub {^(XQ2_|XD)[0-9]+$} $name {\1*}]
        dict incr t [list $class {*}$terms $model {*}$params]
    }
    set dup [expr {[llength $names] - [llength [lsort -unique $names]]}]
    return [list [lsort -stride 2 -index 0 $t] duplicate_names $dup]
}

# device, ratio, one more key, ports, device count and tally
proc ct::pnp_counts {cell key} {
    lassign [ct::build $cell] sub full
    lassign $sub ports devices
    list [dict get $full device] [dict get $full ratio] [dict get $full $key] \
        $ports [llength $devices] {*}[ct::tally $devices]
}

# pnp_w3p40_n8: ratio 8, one dummy ring. a 3 x 3 core (Q1 in the centre,
# 8 units of Q2 round it) in 5 x 5 = 25 units, so 25 - 9 = 16 dummies.
# kit pins (c b e), base and collector on VSS: Q1 (VSS VSS E1), Q2 (VSS VSS
# E2), dummy (VSS VSS VSS). the size is in the model name, no size
# parameter. by name: XQ1 1, XQ2_* 8, XD* 16; ports {E1 E2 VSS}
test counts-pnp_w3p40_n8 "pnp_w3p40_n8: 1 + 8 units and 16 dummies of pnp_05v5_W3p40L3p40, ports {E1 E2 VSS}" -body {
    ct::pnp_counts pnp_w3p40_n8 dummy_rings
} -result [list W3p40L3p40 8 1 {E1 E2 VSS} 25 [list \
    {XD* VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40} 16 \
    {XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40} 1 \
    {XQ2_* VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40} 8] duplicate_names 0]

# pnp_w3p40_n4_d2: ratio 4, two dummy rings. the 3 x 3 core holds Q1 in the
# centre, 4 units of Q2 on its edges and 4 corner dummies; two rings make it
# 7 x 7 = 49 units, so 49 - 5 = 44 dummies
test counts-pnp_w3p40_n4_d2 "pnp_w3p40_n4_d2: 1 + 4 units and 44 dummies of pnp_05v5_W3p40L3p40, ports {E1 E2 VSS}" -body {
    ct::pnp_counts pnp_w3p40_n4_d2 dummy_rings
} -result [list W3p40L3p40 4 2 {E1 E2 VSS} 49 [list \
    {XD* VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40} 44 \
    {XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40} 1 \
    {XQ2_* VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40} 4] duplicate_names 0]

# pnp_w0p68_n8_nogr: as pnp_w3p40_n8 on the small unit, 25 units and 16 dummies
test counts-pnp_w0p68_n8_nogr "pnp_w0p68_n8_nogr: 1 + 8 units and 16 dummies of pnp_05v5_W0p68L0p68, ports {E1 E2 VSS}" -body {
    ct::pnp_counts pnp_w0p68_n8_nogr guard_ring
} -result [list W0p68L0p68 8 none {E1 E2 VSS} 25 [list \
    {XD* VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68} 16 \
    {XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W0p68L0p68} 1 \
    {XQ2_* VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68} 8] duplicate_names 0]

# the kit's units hold their own taps in subcells: p-tap in the top cell is the guard ring
test counts-guard-ring-none "guard_ring none draws no p-tap in the top cell; guard_ring ptap draws one" -body {
    set out {}
    foreach cell {pnp_w0p68_n8_nogr pnp_w3p40_n8} {
        ct::build $cell
        set tiles [dt::tiles [file join $doric::build mag $cell.mag]]
        lappend out $cell [dict exists $tiles psubdiff]
    }
    set out
} -result {pnp_w0p68_n8_nogr 0 pnp_w3p40_n8 1}

# units in series from FROM to TO
proc ct::chain {units from to} {
    set n 0
    set at $from
    set used {}
    while {$at ne $to} {
        set next {}
        foreach u $units {
            lassign $u name r0 r1
            if {$name in $used || $r0 eq $r1} continue
            if {$r0 eq $at} { lappend next [list $name $r1] }
            if {$r1 eq $at} { lappend next [list $name $r0] }
        }
        if {[llength $next] != 1} {
            error "the chain from $from forks or stops at $at: [llength $next] units go on"
        }
        lassign [lindex $next 0] name at
        lappend used $name
        incr n
    }
    return $n
}

# resistor summary
proc ct::res_summary {ports devices} {
    set units {}
    set models {}
    set bodies {}
    set sizes {}
    set dummies 0
    foreach l $devices {
        lassign [ct::split_device $l] name terms model params
        if {[llength $terms] != 3} { error "not (r0 r1 sub): $l" }
        lassign $terms r0 r1 sub
        lappend units [list $name $r0 $r1]
        lappend models $model
        lappend bodies $sub
        lappend sizes $params
        if {$r0 eq $r1} { incr dummies }
    }
    list ports $ports A [ct::chain $units A1 A2] B [ct::chain $units B1 B2] \
        dummies $dummies lines [llength $devices] \
        models [lsort -unique $models] bodies [lsort -unique $bodies] \
        sizes [lsort -unique $sizes]
}

# res_bgr_r1: the bandgap's R1 of res_high_po_0p35 as blocks/bandgap/sizes.tcl
# sets it. units 8, ABBA, dummies 1: 8 units in series A1 to A2, 8 from B1
# to B2, one dummy at each end with both ends on one net; 8 + 8 + 2 = 18
# lines, each of the unit length in sizes.tcl. kit pins (r0 r1 sub), sub on
# the body port: ports {A1 A2 B1 B2 VSS}, every body pin on VSS
test counts-res_bgr_r1 "res_bgr_r1: 8 + 8 units and 2 dummies of res_high_po_0p35, ports {A1 A2 B1 B2 VSS}" -body {
    source [file join $::dt::root blocks bandgap sizes.tcl]
    set l [dict get $sizes r1_l]
    lassign [ct::build res_bgr_r1] sub full
    set got [list {*}[dict filter $full key device l units pattern dummies body] {*}[ct::res_summary {*}$sub]]
    string map [list $l L] $got
} -result {device res_high_po_0p35 l L units 8 pattern ABBA dummies 1 body VSS ports {A1 A2 B1 B2 VSS} A 8 B 8 dummies 2 lines 18 models sky130_fd_pr__res_high_po_0p35 bodies VSS sizes l=L}

cleanupTests
