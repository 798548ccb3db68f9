namespace eval mt {}

# top plates of the .mag as unit boxes, um: mimcap and its contact tiles
# touch within a unit, and units stand capm.2a apart
proc mt::units {file} {
    set tiles [dt::tiles $file]
    set rects {}
    foreach layer {mimcap mimcapcontact} {
        if {[dict exists $tiles $layer]} { lappend rects {*}[dict get $tiles $layer] }
    }
    if {![llength $rects]} { error "$file holds no top plate" }
    set boxes {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set keep {}
        foreach b $boxes {
            lassign $b a0 b0 a1 b1
            if {$a0 <= $x1 && $x0 <= $a1 && $b0 <= $y1 && $y0 <= $b1} {
                set x0 [expr {min($x0, $a0)}]; set y0 [expr {min($y0, $b0)}]
                set x1 [expr {max($x1, $a1)}]; set y1 [expr {max($y1, $b1)}]
            } else {
                lappend keep $b
            }
        }
        set boxes [list {*}$keep [list $x0 $y0 $x1 $y1]]
    }
    return $boxes
}

# capacitors of an .ext file as {x y top bottom w l}, um
proc mt::ext_devices {file} {
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set lscale ""
    set out {}
    foreach line $lines {
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)} $line -> lscale]} continue
        if {![regexp {^device\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(-?\d+)\s+(-?\d+)\s+\S+\s+\S+\s+(.*)$} $line -> x y rest]} continue
        if {$lscale eq ""} { error "$file: a device before the scale line" }
        set names [lmap {all n} [regexp -all -inline {"([^"]*)"} $rest] {set n}]
        if {[llength $names] != 3 || ![regexp {w=(\d+)\s+l=(\d+)} $rest -> w l]} {
            error "$file: unparsed device line: $line"
        }
        set u [expr {$lscale / 1e8}]
        lappend out [list [expr {$x * $u}] [expr {$y * $u}] [lindex $names 1] [lindex $names 2] \
            [expr {$w * $u}] [expr {$l * $u}]]
    }
    if {![llength $out]} { error "$file holds no cap_mim_m3_1" }
    return $out
}

# each unit's centre and top-plate net, from the gds as signoff reads it;
# read once a cell, since magic reads a gds cell again over the first
variable mt::read [dict create]
proc mt::layout {cell} {
    if {[dict exists $mt::read $cell]} { return [dict get $mt::read $cell] }
    set dir [file join $doric::build ext_$cell]
    dt::extract $cell $dir [file join build gds $cell.gds]
    set devices [mt::ext_devices [file join $dir $cell.ext]]
    set boxes [mt::units [file join build mag $cell.mag]]
    if {[llength $boxes] != [llength $devices]} {
        error "$cell: [llength $boxes] top plates in the .mag, [llength $devices] devices extracted"
    }
    set out {}
    foreach d $devices {
        lassign $d x y top bottom
        set hit {}
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            if {$x >= $x0 - 1e-6 && $x <= $x1 + 1e-6 && $y >= $y0 - 1e-6 && $y <= $y1 + 1e-6} {
                lappend hit $b
            }
        }
        if {[llength $hit] != 1} { error "$cell: device at $x $y lies in [llength $hit] top plates" }
        lassign [lindex $hit 0] x0 y0 x1 y1
        set cx [expr {double([format %.4f [expr {($x0 + $x1) / 2.0}]])}]
        set cy [expr {double([format %.4f [expr {($y0 + $y1) / 2.0}]])}]
        lappend out [list $cx $cy $top $bottom]
    }
    dict set mt::read $cell $out
    return $out
}

# units, dummies and top nets of the layout
proc mt::tally {units} {
    set t [dict create]
    set dummies 0
    foreach u $units {
        lassign $u x y top bottom
        if {$top eq $bottom} {
            incr dummies
        } else {
            dict incr t "$top $bottom"
        }
    }
    return [list dummies $dummies units [lsort -stride 2 -index 0 $t]]
}

# largest centroid difference in x or y over pairs of top nets, nm
proc mt::centroid_error {units} {
    set sum [dict create]
    foreach u $units {
        lassign $u x y top bottom
        if {$top eq $bottom} continue
        if {![dict exists $sum $top]} { dict set sum $top {0.0 0.0 0} }
        lassign [dict get $sum $top] sx sy n
        dict set sum $top [list [expr {$sx + $x}] [expr {$sy + $y}] [incr n]]
    }
    set worst 0.0
    dict for {a sa} $sum {
        dict for {b sb} $sum {
            foreach i {0 1} {
                set d [expr {abs([lindex $sa $i] / [lindex $sa 2] - [lindex $sb $i] / [lindex $sb 2])}]
                set worst [expr {max($worst, $d)}]
            }
        }
    }
    return [format %.1f [expr {$worst * 1000.0}]]
}

# active units whose mirror about the centre of the active units holds another net
proc mt::asymmetric {units} {
    set active [lmap u $units {expr {[lindex $u 2] ne [lindex $u 3] ? $u : [continue]}}]
    set xs [lmap u $active {lindex $u 0}]
    set ys [lmap u $active {lindex $u 1}]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set out {}
    foreach u $active {
        lassign $u x y top
        set mx [expr {2 * $cx - $x}]
        set my [expr {2 * $cy - $y}]
        set nets {}
        foreach v $units {
            if {abs([lindex $v 0] - $mx) < 1e-3 && abs([lindex $v 1] - $my) < 1e-3} {
                lappend nets [lindex $v 2]
            }
        }
        if {$nets ne [list $top]} { lappend out "$top at $x $y" }
    }
    return [lsort $out]
}

# subckt view: ports, units by top net, dummies, sizes
proc mt::view {cell} {
    lassign [dt::subckt [file join build spice $cell.spice]] ports devices
    set t [dict create]
    set dummies 0
    set sizes {}
    foreach d $devices {
        set f [regexp -all -inline {\S+} $d]
        if {[llength $f] != 6 || [lindex $f 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "$cell: not a unit line: $d"
        }
        lassign $f name top bottom model w l
        lappend sizes "$w $l"
        if {$top eq $bottom} {
            if {![string match XD* $name]} { error "$cell: dummy named $name" }
            incr dummies
        } else {
            dict incr t "$top $bottom"
        }
    }
    return [list ports $ports dummies $dummies units [lsort -stride 2 -index 0 $t] sizes [lsort -unique $sizes]]
}

# the about line of the view
proc mt::about {cell} {
    set fh [open [file join build spice $cell.spice] r]
    gets $fh line
    close $fh
    return $line
}

# views and layouts of the sweep, counts worked by hand: a grid of rows x
# columns in one ring of dummies holds (rows + 2)(columns + 2) units

# mim_min: 1 x 2 in 3 x 4 = 12 units, 10 dummies
test mim-view-mim_min "mim_min: C1 1 unit, C2 1 unit, 10 dummies of w 2 l 3.33, ports {C1 C2 BOT}" -body {
    mt::view mim_min
} -result {ports {C1 C2 BOT} dummies 10 units {{C1 BOT} 1 {C2 BOT} 1} sizes {{w=2 l=3.33}}}

# mim_w5_cc112: 4 x 4 in 6 x 6 = 36 units, 20 dummies
test mim-view-mim_w5_cc112 "mim_w5_cc112: C1 4, C2 4, C3 8 units, 20 dummies of w 5 l 6.03, ports {C1 C2 C3 BOT}" -body {
    mt::view mim_w5_cc112
} -result {ports {C1 C2 C3 BOT} dummies 20 units {{C1 BOT} 4 {C2 BOT} 4 {C3 BOT} 8} sizes {{w=5 l=6.03}}}

# mim_w3_cc144: 3 x 3 in 5 x 5 = 25 units, 16 dummies
test mim-view-mim_w3_cc144 "mim_w3_cc144: C1 1, C2 4, C3 4 units, 16 dummies of w 3 l 4.68, ports {C1 C2 C3 BOT}" -body {
    mt::view mim_w3_cc144
} -result {ports {C1 C2 C3 BOT} dummies 16 units {{C1 BOT} 1 {C2 BOT} 4 {C3 BOT} 4} sizes {{w=3 l=4.68}}}

# mim_w4_sp39: 3 x 4 in 5 x 6 = 30 units, 18 dummies
test mim-view-mim_w4_sp39 "mim_w4_sp39: C1 3, C2 9 units, 18 dummies of w 4 l 3.33, ports {C1 C2 BOT}" -body {
    mt::view mim_w4_sp39
} -result {ports {C1 C2 BOT} dummies 18 units {{C1 BOT} 3 {C2 BOT} 9} sizes {{w=4 l=3.33}}}

# the layout holds what the view holds: signoff's lvs drops shorted
# devices, so the dummies are counted here
foreach {cell want} {
    mim_min      {dummies 10 units {{C1 BOT} 1 {C2 BOT} 1}}
    mim_w5_cc112 {dummies 20 units {{C1 BOT} 4 {C2 BOT} 4 {C3 BOT} 8}}
    mim_w3_cc144 {dummies 16 units {{C1 BOT} 1 {C2 BOT} 4 {C3 BOT} 4}}
    mim_w4_sp39  {dummies 18 units {{C1 BOT} 3 {C2 BOT} 9}}
} {
    test mim-layout-$cell "$cell: extracted units by top-plate net and dummies as in the view" \
        -body [list mt::tally [mt::layout $cell]] -result $want
}

# placement read back: common-centroid cells point-symmetric, centroid
# error 0; spread cells at the error of the hand calculation in the manual
# (mim_min one pitch, 2.84 um; mim_w4_sp39 2/9 of 4.84 um). mim_min: unit
# centres at 0.84 + c x 2.84 + 1 in x and 0.84 + 4.17 + 1.665 in y, C1
# in grid column 1, C2 in column 2. mim_w4_sp39: C1 in grid row 2 at
# columns 1, 2 and 4, so C1 in column 2 and C2 in column 3 stand against
# each other, at 0.84 + c x 4.84 + 2 in x and 0.84 + 2 x 4.17 + 1.665 in y
foreach {cell kind asym error} {
    mim_min      spread          {{C1 at 4.68 6.675} {C2 at 7.52 6.675}} 2840.0
    mim_w5_cc112 common-centroid {} 0.0
    mim_w3_cc144 common-centroid {} 0.0
    mim_w4_sp39  spread          {{C1 at 12.52 10.845} {C2 at 17.36 10.845}} 1075.6
} {
    test mim-placement-$cell "$cell: $kind, asymmetric units {$asym}, centroid error $error nm" -body [list apply {{cell} {
        set units [mt::layout $cell]
        set about [mt::about $cell]
        set said [expr {[string match "*, common-centroid placement,*" $about] ? "common-centroid" :
                        [string match "*, spread placement,*" $about] ? "spread" : "none"}]
        list $said [mt::asymmetric $units] [mt::centroid_error $units]
    }} $cell] -result [list $kind $asym $error]
}

# placement procedure
proc mt::symmetric {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $grid $r $c] != [lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]} {
                return 0
            }
        }
    }
    return 1
}

proc mt::counts {grid k} {
    set out [lrepeat $k 0]
    foreach row $grid {
        foreach v $row { lset out [expr {$v - 1}] [expr {[lindex $out [expr {$v - 1}]] + 1}] }
    }
    return $out
}

# even counts on an even grid, one odd count on an odd grid, in either order
foreach {rows columns caps kind} {
    4 4 {4 4 8}    common-centroid
    4 4 {8 4 4}    common-centroid
    2 3 {2 4}      common-centroid
    3 3 {1 4 4}    common-centroid
    3 3 {4 4 1}    common-centroid
    6 6 {6 12 18}  common-centroid
    1 2 {1 1}      spread
    3 4 {3 9}      spread
    3 4 {9 3}      spread
    3 3 {3 3 3}    spread
    2 2 {1 3}      spread
} {
    set symmetric [expr {$kind eq "common-centroid"}]
    test mim-place-$rows-$columns-[join $caps -] "mim_place $rows x $columns {$caps}: $kind, counts kept, point-symmetric $symmetric" -body {
        lassign [doric::mim_place $rows $columns $caps] got grid
        list $got [mt::counts $grid [llength $caps]] [mt::symmetric $grid] [llength $grid] [llength [lindex $grid 0]]
    } -result [list $kind $caps $symmetric $rows $columns]
}

test mim-place-centre "mim_place 3 x 3 {4 1 4}: the odd count on the centre unit" -body {
    lindex [doric::mim_place 3 3 {4 1 4}] 1 1 1
} -result 2

# cross-key limits
set base {w 2.00 l 3.33 rows 1 columns 2 caps {1 1}}

test mim-caps-over "caps {1 2} on 1 x 2, one unit past rows x columns, is refused, named" \
    -body {dt::refused mim_array [dict merge $base {caps {1 2}}] caps} -result ok
test mim-caps-under "caps {1} on 1 x 2, one unit short of rows x columns, is refused, named" \
    -body {dt::refused mim_array [dict merge $base {caps 1}] caps} -result ok
test mim-caps-at "caps {1 1} on 1 x 2, at rows x columns, is accepted" \
    -body {dt::accepted mim_array caps_at $base} -result ok
# least l for t tracks: 0.015 + 0.45 (lower shield) + 0.3 + t x 0.45 +
# (t - 1) x 0.3 (shields) + t x 0.6 (spaces) + 0.45 (upper shield) + 0.015,
# 1.98 + (t - 1) x 1.35 um
test mim-l-two-under "l 3.325 um with two tracks, under 3.33 um, is refused, named" \
    -body {dt::refused mim_array [dict merge $base {l 3.325}] l} -result ok
test mim-l-two-at "l 3.33 um with two tracks is accepted" \
    -body {dt::accepted mim_array l_two_at [dict merge $base {l 3.33}]} -result ok
test mim-l-three-under "l 4.675 um with three tracks, under 4.68 um, is refused, named" \
    -body {dt::refused mim_array {w 2 l 4.675 rows 1 columns 3 caps {1 1 1}} l} -result ok
test mim-l-three-at "l 4.68 um with three tracks is accepted" \
    -body {dt::accepted mim_array l_three_at {w 2 l 4.68 rows 1 columns 3 caps {1 1 1}}} -result ok
test mim-l-four-under "caps {4 4 8} take tracks {1 1 2} unless told: l 6.025 um, under 6.03 um, is refused, named" \
    -body {dt::refused mim_array {w 2 l 6.025 rows 4 columns 4 caps {4 4 8}} l} -result ok
test mim-l-four-at "caps {4 4 8} at l 6.03 um are accepted" \
    -body {dt::accepted mim_array l_four_at {w 2 l 6.03 rows 4 columns 4 caps {4 4 8}}} -result ok
test mim-tracks-given "caps {4 4 8} with tracks {1 1 1} need three tracks only: l 4.68 um is accepted" \
    -body {dt::accepted mim_array tracks_given {w 2 l 4.68 rows 4 columns 4 caps {4 4 8} tracks {1 1 1}}} -result ok
test mim-tracks-count "tracks {1 1} for three capacitors is refused, named" \
    -body {dt::refused mim_array {w 2 l 4.68 rows 1 columns 3 caps {1 1 1} tracks {1 1}} tracks} -result ok
test mim-tracks-zero "tracks {1 0} is refused, named" \
    -body {dt::refused mim_array [dict merge $base {tracks {1 0}}] tracks} -result ok
test mim-l-one-at "l 2 um, the kit's least, with one capacitor is accepted" \
    -body {dt::accepted mim_array l_one_at {w 2 l 2 rows 1 columns 2 caps 2}} -result ok

# the returned dict. 3 x 3 in 5 x 5 units of pitch 3.84 x 5.52 um with a
# 0.84 um margin: array 1.68 + 5 x 3.84 - 0.84 = 20.04 um wide and
# 1.68 + 5 x 5.52 - 0.84 = 28.44 um tall; tracks C2 C1 C3 bottom up, so
# spine slots shield, C2, C1, C3, shield, 1.6 um wide at a 3.2 um pitch:
# C1 at 20.04 + 6.4, the cell 20.04 + 4 x 3.2 + 1.6 = 34.44 um wide
test mim-return "mim_array returns C1 .. Ck, BOT, bbox and placement; C1 .. Ck on the metal5 spines" -body {
    dt::clear
    set r [doric::mim_array ret_cell {w 3 l 4.68 rows 3 columns 3 caps {1 4 4} tracks {1 1 1}}]
    list [dict keys $r] [dict get $r placement] [dict get $r C1] [dict get $r bbox]
} -result {{C1 C2 C3 BOT bbox placement} common-centroid {26.44 0 28.04 28.44} {0 0 34.44 28.44}}

# track and spine orders
foreach {caps tracks want} {
    {4 4 8}   {}        {1 1 2}
    {1 4 4}   {}        {1 4 4}
    {3 9}     {}        {1 3}
    {3 9}     {1 1}     {1 1}
} {
    test mim-tracks-[join $caps -]-[join $tracks -] "tracks of caps {$caps} given {$tracks}: {$want}" \
        -body [list doric::mim_tracks $caps $tracks] -result $want
}
# equal capacitors face each other from the outside in, in turn
foreach {caps tracks want} {
    {4 4 8}   {1 1 2}   {1 3 3 2}
    {8 4 4}   {2 1 1}   {2 1 1 3}
    {1 4 4}   {1 1 1}   {2 1 3}
    {1 1 2 4} {1 1 2 4} {1 3 4 4 4 4 3 2}
    {3 9}     {1 3}     {2 2 1 2}
} {
    test mim-order-[join $caps -] "track order of caps {$caps}, tracks {$tracks}: {$want}" \
        -body [list doric::mim_order $caps $tracks] -result $want
}
foreach {order want} {
    {1 3 3 2}         {3 1 2 3}
    {2 1 3}           {2 1 3}
    {1 3 4 4 4 4 3 2} {4 4 3 1 2 3 4 4}
    {1}               {1}
} {
    test mim-inside-out-[join $order -] "order {$order} inside out: {$want}" \
        -body [list doric::mim_inside_out $order] -result $want
}
test mim-labels "tracks {1 3 3 2} labelled by capacitor and count" \
    -body {doric::mim_labels {1 3 3 2}} -result {{1 1} {3 1} {3 2} {2 1}}

foreach {t want} {
    1 {0 1 0}
    2 {0 1 2 0}
    3 {0 1 2 3 0}
    4 {0 1 2 0 3 4 0}
    5 {0 1 2 0 3 0 4 5 0}
    7 {0 1 2 0 3 4 5 0 6 7 0}
} {
    test mim-slots-$t "spine slots of $t tracks: {$want}" -body [list doric::mim_slots $t] -result $want
}

cleanupTests
