namespace eval mt {}

# ports and device lines of the sweep's spice view
proc mt::view {cell} {
    return [dt::subckt [file join build spice $cell.spice]]
}

# tally by name, unit number dropped: {name* terminals} count, then the sizes
proc mt::tally {devices} {
    set t [dict create]
    set sizes {}
    set names {}
    foreach l $devices {
        set w [regexp -all -inline {\S+} $l]
        set m [lsearch -regexp $w {^sky130_fd_pr__}]
        if {$m != 5} { error "not (d g s b) before the model: $l" }
        set name [lindex $w 0]
        lappend names $name
        set class [regsub {[0-9]+$} $name *]
        dict incr t [list $class {*}[lrange $w 1 4]]
        lappend sizes [lrange $w 5 end]
    }
    set dup [expr {[llength $names] - [llength [lsort -unique $names]]}]
    return [list [lsort -stride 2 -index 0 $t] sizes [lsort -unique $sizes] duplicate_names $dup]
}

proc mt::counts {cell} {
    lassign [mt::view $cell] ports devices
    return [list $ports [llength $devices] {*}[mt::tally $devices]]
}

# counts are literals worked by hand: a changed sweep entry fails its case
# until the count is worked again

# dp_n_min: 1:2, ABBA, no dummies: B A B
test mos-counts-dp_n_min "dp_n_min: 1 + 2 units of nfet_01v8, no dummy, ports {D1 D2 G1 G2 S VSS}" -body {
    mt::counts dp_n_min
} -result {{D1 D2 G1 G2 S VSS} 3 {{XA* D1 G1 S VSS} 1 {XB* D2 G2 S VSS} 2} sizes {{sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} duplicate_names 0}

# the ptat pairs of blocks/bandgap/sizes.tcl: 4:12, 4:15, 4:16 of
# pfet_01v8_lvt, w 4, l 16, one row with one dummy at each end, body on S:
# 4 + 12 + 2 = 18, 4 + 15 + 2 = 21 and 4 + 16 + 2 = 22 devices
test mos-counts-dp_bgr_ptat1 "dp_bgr_ptat1: 4 + 12 units and 2 dummies, body on S, ports {D1 D2 G1 G2 S}" -body {
    mt::counts dp_bgr_ptat1
} -result {{D1 D2 G1 G2 S} 18 {{XA* D1 G1 S S} 4 {XB* D2 G2 S S} 12 {XD* S S S S} 2} sizes {{sky130_fd_pr__pfet_01v8_lvt w=4 l=16}} duplicate_names 0}
test mos-counts-dp_bgr_ptat2 "dp_bgr_ptat2: 4 + 15 units and 2 dummies, body on S, ports {D1 D2 G1 G2 S}" -body {
    mt::counts dp_bgr_ptat2
} -result {{D1 D2 G1 G2 S} 21 {{XA* D1 G1 S S} 4 {XB* D2 G2 S S} 15 {XD* S S S S} 2} sizes {{sky130_fd_pr__pfet_01v8_lvt w=4 l=16}} duplicate_names 0}
test mos-counts-dp_bgr_ptat3 "dp_bgr_ptat3: 4 + 16 units and 2 dummies, body on S, ports {D1 D2 G1 G2 S}" -body {
    mt::counts dp_bgr_ptat3
} -result {{D1 D2 G1 G2 S} 22 {{XA* D1 G1 S S} 4 {XB* D2 G2 S S} 16 {XD* S S S S} 2} sizes {{sky130_fd_pr__pfet_01v8_lvt w=4 l=16}} duplicate_names 0}

# dp_a1_in: the amp of sizes.tcl, 6:6 of nfet_01v8_lvt, w 8, l 8, cc2x2,
# body VSS; two rows with one dummy at each end of each: 6 + 6 + 4 = 16
test mos-counts-dp_a1_in "dp_a1_in: 6 + 6 units and 4 dummies of nfet_01v8_lvt, ports {D1 D2 G1 G2 S VSS}" -body {
    mt::counts dp_a1_in
} -result {{D1 D2 G1 G2 S VSS} 16 {{XA* D1 G1 S VSS} 6 {XB* D2 G2 S VSS} 6 {XD* VSS VSS VSS VSS} 4} sizes {{sky130_fd_pr__nfet_01v8_lvt w=8 l=8}} duplicate_names 0}

# dp_lvt_cc: 2:2 cc2x2, body VSS, two rows with one dummy at each end of each
test mos-counts-dp_lvt_cc "dp_lvt_cc: 2 + 2 units and 4 dummies of nfet_01v8_lvt, body on VSS, ports {D1 D2 G1 G2 S VSS}" -body {
    mt::counts dp_lvt_cc
} -result {{D1 D2 G1 G2 S VSS} 8 {{XA* D1 G1 S VSS} 2 {XB* D2 G2 S VSS} 2 {XD* VSS VSS VSS VSS} 4} sizes {{sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15}} duplicate_names 0}

# dp_hv_odd: 3:6 ABBA (the 3 holds the centre), two dummies at each end
test mos-counts-dp_hv_odd "dp_hv_odd: 3 + 6 units and 4 dummies of nfet_g5v0d10v5, ports {D1 D2 G1 G2 S GND}" -body {
    mt::counts dp_hv_odd
} -result {{D1 D2 G1 G2 S GND} 13 {{XA* D1 G1 S GND} 3 {XB* D2 G2 S GND} 6 {XD* GND GND GND GND} 4} sizes {{sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5}} duplicate_names 0}

# mir_n_min: ratios 1:1, one unit each, no dummies
test mos-counts-mir_n_min "mir_n_min: 1 + 1 units of nfet_01v8, no dummy, ports {G S D1 D2 VSS}" -body {
    mt::counts mir_n_min
} -result {{G S D1 D2 VSS} 2 {{XM1_* D1 G S VSS} 1 {XM2_* D2 G S VSS} 1} sizes {{sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} duplicate_names 0}

# mir_bgr: q1, q2 and amp of mirror_fingers of sizes.tcl, 8 8 4, of the
# mirror unit, pfet_01v8_lvt, w 4, l 20; one dummy at each end: 8 + 8 + 4 + 2 = 22
test mos-counts-mir_bgr "mir_bgr: 8, 8, 4 units and 2 dummies of pfet_01v8_lvt, ports {G S D1 D2 D3 VDD}" -body {
    mt::counts mir_bgr
} -result {{G S D1 D2 D3 VDD} 22 {{XD* VDD VDD VDD VDD} 2 {XM1_* D1 G S VDD} 8 {XM2_* D2 G S VDD} 8 {XM3_* D3 G S VDD} 4} sizes {{sky130_fd_pr__pfet_01v8_lvt w=4 l=20}} duplicate_names 0}

# mir_hv_il: ratios 1:2:3 of 2 units, 2 + 4 + 6, two dummies at each end, body on S
test mos-counts-mir_hv_il "mir_hv_il: 2 + 4 + 6 units and 4 dummies of pfet_g5v0d10v5, body on S, ports {G S D1 D2 D3}" -body {
    mt::counts mir_hv_il
} -result {{G S D1 D2 D3} 16 {{XD* S S S S} 4 {XM1_* D1 G S S} 2 {XM2_* D2 G S S} 4 {XM3_* D3 G S S} 6} sizes {{sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1}} duplicate_names 0}

# units read back from the layout: magic extracts the sweep's .mag, and
# each device of the .ext gives its gate's corner, its gate net and its
# other two nets. a unit is named by its gate net's device (the drain net
# for a mirror), D for a dummy
proc mt::units {cell} {
    set dir [file normalize [file join $doric::build ext]]
    file mkdir $dir
    set mag [file normalize [file join build mag $cell.mag]]
    if {![file exists $mag]} { error "no $mag: make primitives builds it" }
    if {[lsearch -exact [magic::cellname list allcells] $cell] >= 0} {
        magic::cellname delete $cell
    }
    magic::load [file rootname $mag]
    magic::select top cell
    magic::extract path $dir
    magic::extract all
    set fh [open [file join $dir $cell.ext] r]
    set text [read $fh]
    close $fh
    return [mt::parse_ext $cell $text]
}

# devices of an .ext as {x y gate {terminals} substrate}
proc mt::parse_ext {cell text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+\S+\s+l=(\d+)\s+w=(\d+)\s+"([^"]*)"\s+"([^"]*)"\s+\S+\s+\S+\s+"([^"]*)"\s+\S+\s+\S+\s+"([^"]*)"} \
                $line -> x y l w sub g t1 t2]} {
            error "$cell.ext: unparsed device line: $line"
        }
        # centre of the gate, in internal units
        lappend out [list [expr {2 * $x + $l}] [expr {2 * $y + $w}] $g [lsort [list $t1 $t2]] $sub]
    }
    if {![llength $out]} { error "$cell.ext holds no device" }
    return $out
}

# role of an extracted unit
proc mt::role {prim u body} {
    lassign $u x y g terms sub
    if {$g eq $body && [lsort -unique [concat $terms $sub]] eq [list $body]} { return D }
    if {$prim eq "diff_pair"} {
        set role [dict get {G1 A G2 B} $g]
        set want [lsort [list S [dict get {A D1 B D2} $role]]]
    } else {
        if {$g ne "G"} { error "a mirror unit with its gate on $g" }
        set d [lsearch -inline -not -exact $terms S]
        set role $d
        set want [lsort [list S $d]]
    }
    if {$terms ne $want} { error "unit $role at $x $y has terminals {$terms}" }
    return $role
}

# rows of roles, bottom first, left to right
proc mt::rows {cell} {
    lassign [dt::entry $cell] cell prim params
    set body [dict get $params body]
    set byrow [dict create]
    foreach u [mt::units $cell] {
        dict lappend byrow [lindex $u 1] [list [lindex $u 0] [mt::role $prim $u $body]]
    }
    set out {}
    foreach y [lsort -integer [dict keys $byrow]] {
        lappend out [lmap u [lsort -integer -index 0 [dict get $byrow $y]] {lindex $u 1}]
    }
    return $out
}

# symmetry of each device's units about the centre of the array:
# mirror (x to -x in its row) or point (x, y to -x, -y)
proc mt::symmetric {cell kind} {
    lassign [dt::entry $cell] cell prim params
    set body [dict get $params body]
    set units [mt::units $cell]
    set xs [lmap u $units {lindex $u 0}]
    set ys [lmap u $units {lindex $u 1}]
    set cx [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set cy [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]
    set by [dict create]
    foreach u $units {
        lassign $u x y
        dict lappend by [mt::role $prim $u $body] [list $x $y]
    }
    set out {}
    foreach role [lsort [dict keys $by]] {
        set pts [lsort [dict get $by $role]]
        if {$kind eq "mirror"} {
            set img [lsort [lmap p $pts {list [expr {$cx - [lindex $p 0]}] [lindex $p 1]}]]
        } else {
            set img [lsort [lmap p $pts {list [expr {$cx - [lindex $p 0]}] [expr {$cy - [lindex $p 1]}]}]]
        }
        lappend out $role [expr {$pts eq $img}]
    }
    return $out
}

# patterns worked by hand from the sweep entries: ABBA spreads the half
# of B evenly over the left half, the centre takes the odd count, the right
# half mirrors the left; cc2x2's upper row is the lower turned round
test mos-rows-dp_n_min "dp_n_min: one row B A B read back from the .mag" -body {
    mt::rows dp_n_min
} -result {{B A B}}
# 4:12: the left half deals A 2, B 6 over 8 slots, slot i behind by 2i/8
# and 6i/8 less what it holds. A takes slot 2 (4/8 against 12/8 - 1, the
# tie to A) and slot 6 (12/8 - 1 against 36/8 - 4, the tie to A), B the
# rest: B A B B B A B B, then its mirror image
test mos-rows-dp_bgr_ptat1 "dp_bgr_ptat1: one row D B A B B B A B B B B A B B B A B D" -body {
    mt::rows dp_bgr_ptat1
} -result {{D B A B B B A B B B B A B B B A B D}}
# 4:15: the left half deals A 2, B 7 over 9 slots, slot i behind by 2i/9
# and 7i/9 less what it holds. A takes slot 3 (6/9 against 21/9 - 2) and
# slot 7 (14/9 - 1 against 49/9 - 5), B the rest: B B A B B B A B B, the
# odd B at the centre, then the mirror image
test mos-rows-dp_bgr_ptat2 "dp_bgr_ptat2: one row D B B A B B B A B B B B B A B B B A B B D" -body {
    mt::rows dp_bgr_ptat2
} -result {{D B B A B B B A B B B B B A B B B A B B D}}
# 4:16: the left half deals A 2, B 8 over 10 slots, slot i behind by 2i/10
# and 8i/10 less what it holds. A takes slot 3 (6/10 against 24/10 - 2)
# and slot 8 (16/10 - 1 against 64/10 - 6), B the rest:
# B B A B B B B A B B, then its mirror image
test mos-rows-dp_bgr_ptat3 "dp_bgr_ptat3: one row D B B A B B B B A B B B B A B B B B A B B D" -body {
    mt::rows dp_bgr_ptat3
} -result {{D B B A B B B B A B B B B A B B B B A B B D}}
test mos-rows-dp_hv_odd "dp_hv_odd: one row of 3:6, B A B B A B B A B, between two dummies a side" -body {
    mt::rows dp_hv_odd
} -result {{D D B A B B A B B A B D D}}
test mos-rows-mir_n_min "mir_n_min: one row D1 D2, no dummies" -body {
    mt::rows mir_n_min
} -result {{D1 D2}}
# 8:8:4: the left half deals 4, 4, 2 over 10 slots, slot i behind by
# 0.4i, 0.4i, 0.2i less what each holds. slots 1 to 5 go D1 (0.4, 0.4,
# 0.2, the tie to D1), D2 (-0.2, 0.8, 0.4), D3 (0.2, 0.2, 0.6), D1 (0.6,
# 0.6, -0.2, the tie to D1), D2 (0, 1, 0); after them 2, 2, 1 are placed,
# each on its share, so slots 6 to 10 repeat them
test mos-rows-mir_bgr "mir_bgr: D1 D2 D3 D1 D2 twice, then the mirror image, between one dummy a side" -body {
    mt::rows mir_bgr
} -result {{D D1 D2 D3 D1 D2 D1 D2 D3 D1 D2 D2 D1 D3 D2 D1 D2 D1 D3 D2 D1 D}}
# 6:6 cc2x2: the lower row deals A 3, B 3 over 6 slots, the tie of slot 1
# to A, slot 2 to B (1 behind, A 0), and so on: A B A B A B; the upper
# row turns it round
test mos-rows-dp_a1_in "dp_a1_in: rows D A B A B A B D under D B A B A B A D" -body {
    mt::rows dp_a1_in
} -result {{D A B A B A B D} {D B A B A B A D}}
test mos-rows-dp_lvt_cc "dp_lvt_cc: rows D A B D under D B A D" -body {
    mt::rows dp_lvt_cc
} -result {{D A B D} {D B A D}}
test mos-rows-mir_hv_il "mir_hv_il: the units dealt in turn, 1 2 3 1 2 3 2 3 2 3 3 3, between two dummies a side" -body {
    mt::rows mir_hv_il
} -result {{D D D1 D2 D3 D1 D2 D3 D2 D3 D2 D3 D3 D3 D D}}

foreach {cell kind} {
    dp_n_min mirror dp_bgr_ptat1 mirror dp_bgr_ptat2 mirror dp_bgr_ptat3 mirror
    dp_hv_odd mirror dp_a1_in point dp_lvt_cc point mir_bgr mirror
} {
    lassign [dt::entry $cell] cell prim params
    set want [expr {$prim eq "diff_pair" ? {A 1 B 1} : {}}]
    if {$prim eq "mirror_array"} {
        for {set k 1} {$k <= [llength [dict get $params ratios]]} {incr k} { lappend want D$k 1 }
    }
    if {[dict get $params dummies] > 0} { lappend want D 1 }
    set want [lsort -stride 2 -index 0 $want]
    test mos-symmetry-$cell "$cell: each device's units $kind-symmetric about the array's centre, read back from the .mag" \
        -body [list mt::symmetric $cell $kind] -result $want
}

# the check's own cases: an array that is not symmetric is found
test mos-symmetry-not "mir_hv_il, dealt in turn, is not mirror-symmetric in D1, D2 or D3" -body {
    mt::symmetric mir_hv_il mirror
} -result {D 1 D1 0 D2 0 D3 0}
test mos-symmetry-cc-not-mirror "dp_a1_in, cross-coupled, is not mirror-symmetric in A or B" -body {
    mt::symmetric dp_a1_in mirror
} -result {A 0 B 0 D 1}

test mos-units-missing "a cell with no .mag fails" -body {
    mt::units no_such_cell
} -returnCodes error -match glob -result {no *no_such_cell.mag*}
test mos-ext-garbled "an .ext device line cut short fails" -body {
    mt::parse_ext cut "device msubckt sky130_fd_pr__nfet_01v8 558 352 559 353 l=30 w=84 \"VSS\" \"G2\" 60 0"
} -returnCodes error -match glob -result {cut.ext: unparsed device line*}
test mos-ext-empty "an .ext with no device fails" -body {
    mt::parse_ext empty "scale 1000 1 500000\nport \"D1\" 1 -58 502 0 566 m2"
} -returnCodes error -match glob -result {empty.ext holds no device}
test mos-ext-line "an .ext device line gives the gate's centre in half internal units, its gate and its other nets" -body {
    mt::parse_ext one "device msubckt sky130_fd_pr__nfet_01v8 558 352 559 353 l=30 w=84 \"VSS\" \"G2\" 60 0 \"D2\" 84 4872,284 \"S\" 84 4872,284"
} -result {{1146 788 G2 {D2 S} VSS}}

# the farthest diffusion from the ring, by hand: in a ring 10 x 30 um
# inside, a box at x 4 to 6, y 2 to 3 lies 3 um from the bottom at most,
# and one at x 4 to 6, y 14 to 16 lies 5 um from the sides; in both orders
test mos-farthest-first "the farthest of two boxes, listed first" -body {
    doric::mos::farthest {{4 14 6 16} {4 2 6 3}} 10 30
} -result 5.0
test mos-farthest-last "the farthest of two boxes, listed last" -body {
    doric::mos::farthest {{4 2 6 3} {4 14 6 16}} 10 30
} -result 5.0

# the deal breaks a tie to the earlier role, in both orders
test mos-deal-ab "two roles of one unit each, A listed first: A B" -body {
    doric::mos::deal {{A 1} {B 1}} 2
} -result {A B}
test mos-deal-ba "two roles of one unit each, B listed first: B A" -body {
    doric::mos::deal {{B 1} {A 1}} 2
} -result {B A}

# cross-key limits, a case past each and one at it

set dp {device nfet_01v8 w 0.42 l 0.15 fingers 2 body VSS}
set mir {device nfet_01v8 w 0.42 l 0.15 ratios {1 1} pattern interleaved body VSS}

test mos-abba-odd-past "diff_pair: ABBA of 1 and 3 fingers, both odd, is refused, named" -body {
    dt::refused diff_pair [dict merge $dp {fingers 1 fingers_b 3}] pattern
} -result ok
test mos-abba-odd-at "diff_pair: ABBA of 1 and 2 fingers, one odd, is accepted" -body {
    dt::accepted diff_pair abba_at [dict merge $dp {fingers 1 fingers_b 2}]
} -result ok
test mos-cc-odd-a "diff_pair: cc2x2 with fingers 3 is refused, named" -body {
    dt::refused diff_pair [dict merge $dp {fingers 3 fingers_b 4 pattern cc2x2}] fingers
} -result ok
test mos-cc-odd-b "diff_pair: cc2x2 with fingers_b 3 is refused, named" -body {
    dt::refused diff_pair [dict merge $dp {fingers 4 fingers_b 3 pattern cc2x2}] fingers_b
} -result ok
test mos-cc-even "diff_pair: cc2x2 of 2 and 4 fingers is accepted" -body {
    dt::accepted diff_pair cc_at [dict merge $dp {fingers 2 fingers_b 4 pattern cc2x2}]
} -result ok

# l below the kit generator's lmin of the device
test mos-l-hv-past "diff_pair: nfet_g5v0d10v5 with l 0.495 um, under 0.50 um, is refused, named" -body {
    dt::refused diff_pair [dict merge $dp {device nfet_g5v0d10v5 l 0.495}] l
} -result ok
test mos-l-hv-at "diff_pair: nfet_g5v0d10v5 with l 0.50 um is accepted" -body {
    dt::accepted diff_pair l_hv_at [dict merge $dp {device nfet_g5v0d10v5 l 0.50}]
} -result ok
test mos-l-lvt-past "mirror_array: pfet_01v8_lvt with l 0.345 um, under 0.35 um, is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {device pfet_01v8_lvt l 0.345 body VDD}] l
} -result ok
test mos-l-lvt-at "mirror_array: pfet_01v8_lvt with l 0.35 um is accepted" -body {
    dt::accepted mirror_array l_lvt_at [dict merge $mir {device pfet_01v8_lvt l 0.35 body VDD}]
} -result ok

# w and l on 10 nm, since the generator centres the unit
test mos-grid-l-past "diff_pair: l 0.255 um, off the 10 nm grid, is refused, named" -body {
    dt::refused diff_pair [dict merge $dp {l 0.255}] l
} -result ok
test mos-grid-l-at "diff_pair: l 0.26 um is accepted" -body {
    dt::accepted diff_pair grid_l_at [dict merge $dp {l 0.26}]
} -result ok
test mos-grid-w-past "mirror_array: w 0.425 um, off the 10 nm grid, is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {w 0.425}] w
} -result ok
test mos-grid-w-at "mirror_array: w 0.43 um is accepted" -body {
    dt::accepted mirror_array grid_w_at [dict merge $mir {w 0.43}]
} -result ok

# dummies at the least l: their source and drain pads are bridged
test mos-dummy-bridge-drc "diff_pair: nfet_01v8 at l 0.15 um with two dummies a side passes Magic's full DRC" -body {
    dt::clear
    doric::diff_pair bridge [dict merge $dp {dummies 2 pattern cc2x2}]
    magic::load bridge
    magic::select top cell
    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    magic::drc list count total
} -result 0

# body against the cell's own nets
foreach {case v} {d1 D1 lower_g2 g2 lower_s s bbox bbox} {
    test mos-dp-body-$case "diff_pair: body $v is refused, named" \
        -body [list dt::refused diff_pair [dict merge $dp [list body $v]] body] -result ok
}
test mos-mir-body-g "mirror_array: body G is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {body G}] body
} -result ok
test mos-mir-body-d2 "mirror_array: body D2 of a two-output mirror is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {body D2}] body
} -result ok
test mos-mir-body-d3 "mirror_array: body D3 of a two-output mirror, no net of it, is accepted" -body {
    dt::accepted mirror_array body_d3 [dict merge $mir {body D3}]
} -result ok

# body S drops the body port
test mos-dp-body-s "diff_pair: body S drops the body port, and the dummies sit on S" -body {
    dt::clear
    set r [doric::diff_pair dp_s [dict merge $dp {body S device pfet_01v8}]]
    lassign [dt::subckt [file join $doric::build spice dp_s.spice]] ports devices
    list $ports [lsort [dict keys $r]] [lindex $devices end]
} -result {{D1 D2 G1 G2 S} {D1 D2 G1 G2 S bbox} {XD2 S S S S sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}}
test mos-mir-body-s "mirror_array: body S drops the body port" -body {
    dt::clear
    set r [doric::mirror_array mir_s [dict merge $mir {body S device pfet_01v8}]]
    lassign [dt::subckt [file join $doric::build spice mir_s.spice]] ports devices
    list $ports [lsort [dict keys $r]] [dt::lef_pins [file join $doric::build lef mir_s.lef]]
} -result {{G S D1 D2} {D1 D2 G S bbox} {G S D1 D2}}

# body S on each nmos device, in either case: the p-tap ring would put
# the sources on the substrate. l 0.50 um suits every device
foreach {short prim base} [list dp diff_pair $dp mir mirror_array $mir] {
    foreach dev [lsort [dict keys $doric::mos::devices]] {
        if {[dict get $doric::mos::devices $dev pol] ne "n"} continue
        foreach {case v} {s S lower_s s} {
            set params [dict merge $base [list device $dev l 0.50 body $v]]
            test mos-$short-body-$case-$dev "$prim: body $v on $dev is refused, named, for its p-tap ring" -body {
                set named [dt::refused $prim $params body]
                catch {doric::$prim bad_case $params} msg
                list $named $msg
            } -match glob -result [list ok "doric::$prim: key body is $v on $dev; an NMOS p-tap ring ties the body to the substrate*"]
        }
    }

    # pmos body S is its own n-well on the sources; a lower-case s is refused as a spelling
    foreach dev [lsort [dict keys $doric::mos::devices]] {
        if {[dict get $doric::mos::devices $dev pol] ne "p"} continue
        test mos-$short-body-s-$dev "$prim: body S on $dev is accepted" \
            -body [list dt::accepted $prim body_s [dict merge $base [list device $dev l 0.50 body S]]] -result ok
        set params [dict merge $base [list device $dev l 0.50 body s]]
        test mos-$short-body-lower_s-$dev "$prim: body s on $dev is refused, named, as a spelling of S" -body {
            set named [dt::refused $prim $params body]
            catch {doric::$prim bad_case $params} msg
            list $named $msg
        } -result [list ok "doric::$prim: key body is s; spice reads it as S, so write S for a body on the sources"]
    }
}

# a symmetric row takes one odd count at most
test mos-mir-odd-past "mirror_array: symmetric ratios {1 2 3}, two odd counts, is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {ratios {1 2 3} pattern symmetric}] ratios
} -result ok
test mos-mir-odd-at "mirror_array: symmetric ratios {1 2 4}, one odd count, is accepted" -body {
    dt::accepted mirror_array odd_at [dict merge $mir {ratios {1 2 4} pattern symmetric}]
} -result ok
test mos-mir-odd-unit "mirror_array: symmetric ratios {1 2 3} of unit 2, all counts even, is accepted" -body {
    dt::accepted mirror_array odd_unit [dict merge $mir {ratios {1 2 3} unit 2 pattern symmetric}]
} -result ok

# 64 units at most
test mos-mir-most-past "mirror_array: ratios {16 16 16 16 1}, 65 units, is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {ratios {16 16 16 16 1}}] ratios
} -result ok
test mos-mir-most-unit "mirror_array: ratios {16 1} of unit 4, 68 units, is refused, named" -body {
    dt::refused mirror_array [dict merge $mir {ratios {16 1} unit 4}] unit
} -result ok
test mos-mir-most-at "mirror_array: ratios {16 16 16 16}, 64 units, is accepted" -body {
    dt::accepted mirror_array most_at [dict merge $mir {ratios {16 16 16 16}}]
} -result ok

# tap distance, 14 um at most (LU.2 and LU.3 less 1 um); the limits on
# the grid were found from the plan: a cc2x2 of 16 + 16 units of l 1 um
# and ten outputs of 2 units of l 0.5 um
set lu_dp {device nfet_01v8 w 11.72 l 1.00 fingers 16 pattern cc2x2 body VSS}
set lu_mir {device nfet_01v8 w 19.59 l 0.50 ratios {2 2 2 2 2 2 2 2 2 2} pattern interleaved body VSS}
test mos-lu-dp-past "diff_pair: w 11.725 um puts the farthest diffusion past 14 um from the ring, refused, named" -body {
    dt::refused diff_pair [dict merge $lu_dp {w 11.725}] w
} -result ok
test mos-lu-dp-at "diff_pair: w 11.72 um, the farthest diffusion within 14 um, is accepted" -body {
    dt::accepted diff_pair lu_dp_at $lu_dp
} -result ok
test mos-lu-mir-past "mirror_array: w 19.595 um is refused, named" -body {
    dt::refused mirror_array [dict merge $lu_mir {w 19.595}] w
} -result ok
test mos-lu-mir-at "mirror_array: w 19.59 um is accepted" -body {
    dt::accepted mirror_array lu_mir_at $lu_mir
} -result ok

# the deal and the symmetric row
test mos-sym-row "a symmetric row of 2 and 7: the odd count at the centre, the rest mirrored" -body {
    doric::mos::sym_row {A 2 B 7}
} -result {B A B B B B B A B}
test mos-sym-row-two-odd "a symmetric row of 1 and 3 fails" -body {
    doric::mos::sym_row {A 1 B 3}
} -returnCodes error -match glob -result {*more than one odd*}
test mos-turns "units dealt in turn, 1, 2 and 3 of them" -body {
    doric::mos::turns {{1 1} {2 2} {3 3}}
} -result {1 2 3 2 3 3}

cleanupTests
