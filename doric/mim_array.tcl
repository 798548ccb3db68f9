namespace eval doric::mim_array_spec {
    variable spec {
        {w       um   {2 30}      -}
        {l       um   {2 30}      -}
        {rows    int  {1 8}       -}
        {columns int  {1 8}       -}
        {caps    ints {1 64 1 8}  -}
        {tracks  ints {1 16 0 8}  {}}
        {kit     word {}          sky130A}
    }
    variable model sky130_fd_pr__cap_mim_m3_1
}

# unit and track geometry, um, from the rules
proc doric::mim_geometry {} {
    # contact strip inside the top plate
    set inset [expr {[doric::rule capm.4] - [doric::rule via3.4]}]
    set strip [expr {[doric::rule via3.1] + 2 * [doric::rule via3.4]}]
    set edge [doric::rule m4.3]
    # metal4 track over a strip, landing of a via4
    set track [expr {$strip + 2 * $edge}]
    set land [doric::rule via4.magic]
    set space [doric::rule m4.2]
    set shield [doric::rule m4.1]
    # a shield on BOT between tracks; a landing clears the next track
    set pitch [expr {max($track + $shield + 2 * $space, $land / 2.0 + $space + $track / 2.0)}]
    set pitch [expr {ceil($pitch / 0.005 - 1e-6) * 0.005}]
    # outer shields as wide as a track, the lower one over the dummies' strips
    set base [expr {$inset - $edge}]
    set first [expr {$base + $track + $space}]
    set gap [doric::rule capm.2a]
    # via3 of the shields in the left margin
    set tie [expr {[doric::rule via3.magic] / 2.0 + [doric::rule via3.5] - [doric::rule via3.4]}]
    return [dict create inset $inset strip $strip edge $edge track $track land $land \
        space $space shield $shield pitch $pitch base $base first $first \
        gx $gap gy $gap margin $gap tie [doric::draw::snap $tie] \
        spine [doric::rule m5.1] spine_pitch [expr {[doric::rule m5.1] + [doric::rule m5.2]}]]
}

# least plate length for t tracks: outer shields at base from the plate
# edges, a shield between tracks
proc doric::mim_lmin {t} {
    set geometry [mim_geometry]
    dict with geometry {}
    set top [expr {$first + ($t - 1) * $pitch + $track + $space + $track}]
    return [doric::draw::snap [expr {$top + $base}]]
}

# tracks a row for each capacitor: given, or the unit counts over their
# common divisor, so that wiring to BOT follows the units
proc doric::mim_tracks {caps tracks} {
    if {[llength $tracks]} { return $tracks }
    set g [lindex $caps 0]
    foreach c $caps {
        set a $g
        set b $c
        while {$b} { lassign [list $b [expr {$a % $b}]] a b }
        set g $a
    }
    return [lmap c $caps {expr {$c / $g}}]
}

# track order bottom up, capacitors 1 .. k: pairs placed from the outside
# in, two equal capacitors facing each other first, so that equal
# capacitors have mirrored neighbours
proc doric::mim_order {caps tracks} {
    set k [llength $caps]
    set left {}
    set right {}
    set middle {}
    set flip 0
    while {1} {
        set total [tcl::mathop::+ {*}$tracks]
        if {$total == 0} break
        if {$total == 1} {
            set middle [expr {[lsearch -exact $tracks 1] + 1}]
            break
        }
        set pair {}
        for {set i 0} {$i < $k && ![llength $pair]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $k} {incr j} {
                if {[lindex $tracks $i] && [lindex $tracks $j] && [lindex $caps $i] == [lindex $caps $j]} {
                    set pair [list $i $j]
                    break
                }
            }
        }
        if {![llength $pair]} {
            for {set i 0} {$i < $k} {incr i} {
                if {[lindex $tracks $i] >= 2} { set pair [list $i $i]; break }
            }
        }
        if {![llength $pair]} {
            set pair [lrange [lsearch -all -not -exact $tracks 0] 0 1]
        }
        lassign $pair i j
        if {$flip} { lassign [list $j $i] i j }
        set flip [expr {!$flip}]
        lappend left [expr {$i + 1}]
        lappend right [expr {$j + 1}]
        lset tracks $i [expr {[lindex $tracks $i] - 1}]
        lset tracks $j [expr {[lindex $tracks $j] - 1}]
    }
    return [list {*}$left {*}$middle {*}[lreverse $right]]
}

# the order with each half reversed, outer tracks inward: rows alternate
# between the two, so that a capacitor has its tracks on the outside of
# the stack as often as inside
proc doric::mim_inside_out {order} {
    set t [llength $order]
    set h [expr {$t / 2}]
    set out [lreverse [lrange $order 0 [expr {$h - 1}]]]
    if {$t % 2} { lappend out [lindex $order $h] }
    lappend out {*}[lreverse [lrange $order end-[expr {$h - 1}] end]]
    return $out
}

# a track labelled by its capacitor and its count on it, {3 2} say
proc doric::mim_labels {order} {
    set seen [dict create]
    return [lmap i $order {
        dict incr seen $i
        list $i [dict get $seen $i]
    }]
}

# spine slots left to right, 0 a shield on BOT, else the track (1 .. t,
# bottom up) that lands there: the tracks in pairs from the outside in,
# mirrored, a shield each side of a pair (one or three in the middle for
# odd t), so that every spine but a middle one has one shield beside it
proc doric::mim_slots {t} {
    set left {}
    set right {}
    set lo 1
    set hi $t
    while {$hi - $lo + 1 >= 4} {
        lappend left $lo [expr {$lo + 1}]
        set right [linsert $right 0 [expr {$hi - 1}] $hi]
        incr lo 2
        incr hi -2
    }
    set slots {0}
    foreach {a b} $left { lappend slots $a $b 0 }
    if {$hi >= $lo} {
        for {set n $lo} {$n <= $hi} {incr n} { lappend slots $n }
        lappend slots 0
    }
    foreach {a b} $right { lappend slots $a $b 0 }
    return $slots
}

# cross-key limits
proc doric::mim_array_limits {prim p} {
    set caps [dict get $p caps]
    set units [expr {[dict get $p rows] * [dict get $p columns]}]
    set sum [tcl::mathop::+ {*}$caps]
    if {$sum != $units} {
        error "doric::$prim: key caps adds up to $sum units; rows x columns is $units"
    }
    set given [dict get $p tracks]
    if {[llength $given] && [llength $given] != [llength $caps]} {
        error "doric::$prim: key tracks lists [llength $given] value(s); caps lists [llength $caps]"
    }
    set tracks [mim_tracks $caps $given]
    set t [tcl::mathop::+ {*}$tracks]
    set lmin [mim_lmin $t]
    if {[dict get $p l] < $lmin - 1e-9} {
        error "doric::$prim: key l is [dict get $p l] um; $t top-plate track(s) across the unit need l of $lmin um at least (key tracks sets fewer)"
    }
}

# placement on the active grid: {placement grid}, grid rows bottom first, 1 .. k a capacitor
proc doric::mim_place {rows columns caps} {
    # positions nearest the centre first, round each ring by angle, so
    # that pairs dealt in turn fall apart on the ring
    set order {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {2 * $r - $rows + 1}]
            set dx [expr {2 * $c - $columns + 1}]
            lappend order [list [expr {$dx * $dx + $dy * $dy}] $r $c [expr {atan2($dy, $dx)}]]
        }
    }
    set order [lsort -integer -index 0 [lsort -real -index 3 $order]]

    # point-symmetric pairs; the centre of an odd by odd grid stands alone
    set pairs {}
    set centre {}
    foreach item $order {
        lassign $item d r c
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        if {$r == $mr && $c == $mc} {
            set centre [list $r $c]
        } elseif {$r < $mr || ($r == $mr && $c < $mc)} {
            lappend pairs [list [list $r $c] [list $mr $mc]]
        }
    }

    # the units of odd counts take the centre and the nearest pairs
    set odd {}
    set k [llength $caps]
    for {set i 0} {$i < $k} {incr i} {
        if {[lindex $caps $i] % 2} { lappend odd [expr {$i + 1}] }
    }
    set kind [expr {[llength $odd] == ($rows * $columns) % 2 ? "common-centroid" : "spread"}]
    set slots {}
    if {$centre ne ""} { lappend slots $centre }
    while {[llength $slots] < [llength $odd]} {
        set pairs [lassign $pairs pair]
        lappend slots {*}$pair
    }
    set grid [lrepeat $rows [lrepeat $columns 0]]
    foreach cap $odd pos $slots {
        lset grid {*}$pos $cap
    }

    # pairs dealt to the largest shortfall, lower capacitor first on a tie
    set total [llength $pairs]
    set got [lrepeat $k 0]
    for {set t 0} {$t < $total} {incr t} {
        set best -1
        set most {}
        for {set i 0} {$i < $k} {incr i} {
            set want [expr {[lindex $caps $i] / 2}]
            set short [expr {$want * ($t + 1) - [lindex $got $i] * $total}]
            if {[lindex $got $i] < $want && ($most eq "" || $short > $most)} {
                set best $i
                set most $short
            }
        }
        lset got $best [expr {[lindex $got $best] + 1}]
        foreach pos [lindex $pairs $t] {
            lset grid {*}$pos [expr {$best + 1}]
        }
    }
    return [list $kind $grid]
}

# active grid in one ring of dummies (0)
proc doric::mim_grid {grid} {
    set columns [llength [lindex $grid 0]]
    set edge [lrepeat [expr {$columns + 2}] 0]
    set out [list $edge]
    foreach row $grid {
        lappend out [list 0 {*}$row 0]
    }
    lappend out $edge
    return $out
}

proc doric::mim_array {name params} {
    set p [check_params mim_array $params $mim_array_spec::spec]
    check_kit mim_array $p
    mim_array_limits mim_array $p
    set model $mim_array_spec::model
    set w [dict get $p w]
    set l [dict get $p l]
    set caps [dict get $p caps]
    set k [llength $caps]
    set tracks [mim_tracks $caps [dict get $p tracks]]
    set order [mim_order $caps $tracks]
    set t [llength $order]
    set labels [mim_labels $order]
    set flipped [mim_labels [mim_inside_out $order]]
    lassign [mim_place [dict get $p rows] [dict get $p columns] $caps] kind active
    set grid [mim_grid $active]
    set gr [llength $grid]
    set gc [llength [lindex $grid 0]]
    set geometry [mim_geometry]
    dict with geometry {}
    set px [expr {$w + $gx}]
    set py [expr {$l + $gy}]
    set aw [doric::draw::snap [expr {2 * $margin + $gc * $px - $gx}]]
    set sh [doric::draw::snap [expr {2 * $margin + $gr * $py - $gy}]]
    # spines right of the array, one a track, the sheet under them all
    set slots [mim_slots $t]
    set sw [expr {$aw + ([llength $slots] - 1) * $spine_pitch + $spine}]
    # track stack centred on the plate
    set lift [expr {floor(($l - [mim_lmin $t]) / 2.0 / 0.005 + 1e-6) * 0.005}]

    begin_cell $name
    # bottom plate, one metal3 sheet
    doric::draw::rect metal3 0 0 $sw $sh
    set bot [list 0 0 $sw [expr {$margin / 2.0}]]
    doric::draw::pin BOT metal3 [expr {$k + 1}] {*}$bot
    set ports [dict create]

    # top plates
    for {set r 0} {$r < $gr} {incr r} {
        for {set c 0} {$c < $gc} {incr c} {
            set x [expr {$margin + $c * $px}]
            set y [expr {$margin + $r * $py}]
            doric::draw::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
        }
    }

    # metal5 spines, a pin on the first of each capacitor; the shields'
    # via stacks in the lowest dummy row
    set stacks {}
    set lands {}
    set j 0
    foreach n $slots {
        set sx [expr {$aw + $j * $spine_pitch}]
        set box [list $sx 0 [expr {$sx + $spine}] $sh]
        incr j
        if {$n == 0} {
            doric::draw::rect metal5 {*}$box
            lappend stacks [list [expr {$sx + $spine / 2.0}] [expr {$margin + $l / 2.0}]]
            continue
        }
        set label [lindex $labels [expr {$n - 1}]]
        set i [lindex $label 0]
        set spx($label) [expr {$sx + $spine / 2.0}]
        set tend [expr {$sx + $spine}]
        if {[dict exists $ports C$i]} {
            doric::draw::rect metal5 {*}$box
        } else {
            doric::draw::pin C$i metal5 $i {*}$box
            dict set ports C$i $box
        }
    }

    # straps in metal4 over the top dummy row join the spines of a
    # capacitor with more than one, a level each. such a capacitor adds two
    # tracks or more to l (2.7 um), and a level takes 1.48 um, so the
    # levels fit over the row and the margin above it
    set level 0
    for {set i 1} {$i <= $k} {incr i} {
        set xs [lsort -real [lmap key [array names spx "$i *"] {set spx($key)}]]
        if {[llength $xs] < 2} continue
        set y [expr {$margin + ($gr - 1) * $py + $land / 2.0 + $level * ($land + $space)}]
        doric::draw::rect metal4 [lindex $xs 0] [expr {$y - $track / 2.0}] [lindex $xs end] [expr {$y + $track / 2.0}]
        foreach x $xs { lappend lands [list $x $y] }
        incr level
    }

    # shields on BOT: the lower one in every row, over the dummies' strips,
    # one above each track in the active rows; all tied down in the left
    # margin and stopped short of the landings on the right
    set sx0 [expr {$tie - [doric::rule via3.magic] / 2.0 - ([doric::rule m4.3] - [doric::rule via3.4])}]
    set sx1 [expr {$aw - $margin / 2.0}]
    set ties {}
    set row_tracks {}
    for {set r 0} {$r < $gr} {incr r} {
        set y [expr {$margin + $r * $py + $lift}]
        set shields [list [list [expr {$y + $base}] $track]]
        set rt {}
        if {$r > 0 && $r < $gr - 1} {
            for {set n 0} {$n < $t} {incr n} {
                set y0 [expr {$y + $first + $n * $pitch}]
                lappend rt $y0
                set height [expr {$n == $t - 1 ? $track : $shield}]
                lappend shields [list [expr {$y0 + $track + $space}] $height]
            }
        }
        lappend row_tracks $rt
        foreach s $shields {
            lassign $s y0 height
            doric::draw::rect metal4 $sx0 $y0 $sx1 [expr {$y0 + $height}]
            lappend ties [list $tie [expr {$y0 + $height / 2.0}]]
        }
    }

    # tracks across each active row, all to the same end past the spines,
    # a via4 at the spine of their own; every second pair of rows from the
    # outside of the array takes the order inside out
    set row_labels {}
    for {set r 0} {$r < $gr} {incr r} {
        if {$r == 0 || $r == $gr - 1} {
            lappend row_labels {}
            continue
        }
        set a [expr {min($r - 1, $gr - 2 - $r)}]
        set here [expr {$a % 2 ? $flipped : $labels}]
        lappend row_labels $here
        foreach y0 [lindex $row_tracks $r] label $here {
            doric::draw::rect metal4 $margin $y0 $tend [expr {$y0 + $track}]
            lappend lands [list $spx($label) [expr {$y0 + $track / 2.0}]]
        }
    }

    # contacts: a unit's strips under every track of its capacitor, which
    # joins them; a dummy's under the lower shield
    set body {}
    set count [lrepeat $k 0]
    set nd 0
    set strips {}
    for {set r 0} {$r < $gr} {incr r} {
        for {set c 0} {$c < $gc} {incr c} {
            set x [expr {$margin + $c * $px}]
            set y [expr {$margin + $r * $py + $lift}]
            set cap [lindex $grid $r $c]
            set sx0 [expr {$x + $inset}]
            set sx1 [expr {$x + $w - $inset}]
            if {$cap == 0} {
                set sy0 [expr {$y + $base + $edge}]
                lappend strips [list $sx0 $sy0 $sx1 [expr {$sy0 + $strip}]]
                incr nd
                lappend body "XD$nd BOT BOT $model w=[res_um $w] l=[res_um $l]"
                continue
            }
            foreach n [lsearch -all -index 0 [lindex $row_labels $r] $cap] {
                set sy0 [expr {[lindex $row_tracks $r $n] + $edge}]
                lappend strips [list $sx0 $sy0 $sx1 [expr {$sy0 + $strip}]]
            }
            set u [expr {[lindex $count [expr {$cap - 1}]] + 1}]
            lset count [expr {$cap - 1}] $u
            lappend body "XC${cap}_$u C$cap BOT $model w=[res_um $w] l=[res_um $l]"
        }
    }
    if {$count ne $caps} {
        error "doric::mim_array: the grid holds {$count} units, not {$caps}"
    }
    foreach s $strips { doric::draw::rect mimcc {*}$s }
    foreach v $ties { doric::draw::via via3 {*}$v }
    foreach v $lands { doric::draw::via via4 {*}$v }
    foreach v $stacks {
        doric::draw::via via3 {*}$v
        doric::draw::via via4 {*}$v
    }

    set names {}
    for {set i 1} {$i <= $k} {incr i} { lappend names C$i }
    set about "[join $names :] = [join $caps :] units of $model, w [res_um $w] um, l [res_um $l] um, on a [dict get $p rows] x [dict get $p columns] grid, $kind placement, [join $tracks :] top-plate track(s) a row with shields on BOT between them, one ring of dummies on BOT, no guard ring"
    write_views $name [list {*}$names BOT] $body $about
    set ports [dict merge [dict create {*}[concat {*}[lmap n $names {list $n {}}]]] $ports]
    dict set ports BOT $bot
    dict set ports bbox [list 0 0 $sw $sh]
    dict for {key b} $ports {
        dict set ports $key [lmap v $b {res_um [doric::draw::snap $v]}]
    }
    dict set ports placement $kind
    return $ports
}
