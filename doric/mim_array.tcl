namespace eval doric::mim_array_spec {
    variable spec {
        {w       um   {2 30}      -}
        {l       um   {2 30}      -}
        {rows    int  {1 8}       -}
        {columns int  {1 8}       -}
        {caps    ints {1 64 1 8}  -}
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
    set pitch [expr {$land / 2.0 + [doric::rule m4.2] + $track / 2.0}]
    set pitch [expr {ceil($pitch / 0.005 - 1e-6) * 0.005}]
    # dummy strap at the bottom of the plate, tracks above it
    set strap [expr {$inset + $strip + $edge}]
    set first [expr {$strap + [doric::rule m4.2]}]
    # dummy leg down to a via3 in the row gap
    set leg [expr {[doric::rule via3.magic] + 2 * $edge}]
    set gy [expr {max([doric::rule capm.2a], $leg + 2 * [doric::rule m4.2])}]
    set gx [doric::rule capm.2a]
    return [dict create inset $inset strip $strip edge $edge track $track land $land \
        pitch $pitch strap $strap first $first leg $leg gx $gx gy $gy margin $gy \
        spine [doric::rule m5.1] spine_pitch [expr {[doric::rule m5.1] + [doric::rule m5.2]}]]
}

# least plate length for k tracks: the top strip inside the plate, the top
# track inside the plate, clear of the dummy legs of the row above
proc doric::mim_lmin {k} {
    set geometry [mim_geometry]
    dict with geometry {}
    set top [expr {$first + ($k - 1) * $pitch}]
    return [doric::draw::snap [expr {max($top + $track, $top + $edge + $strip + $inset)}]]
}

# cross-key limits
proc doric::mim_array_limits {prim p} {
    set caps [dict get $p caps]
    set units [expr {[dict get $p rows] * [dict get $p columns]}]
    set sum [tcl::mathop::+ {*}$caps]
    if {$sum != $units} {
        error "doric::$prim: key caps adds up to $sum units; rows x columns is $units"
    }
    set k [llength $caps]
    set lmin [mim_lmin $k]
    if {[dict get $p l] < $lmin - 1e-9} {
        error "doric::$prim: key l is [dict get $p l] um; $k top-plate track(s) across the unit need l of $lmin um at least"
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
    lassign [mim_place [dict get $p rows] [dict get $p columns] $caps] kind active
    set grid [mim_grid $active]
    set gr [llength $grid]
    set gc [llength [lindex $grid 0]]
    set geometry [mim_geometry]
    dict with geometry {}
    set px [expr {$w + $gx}]
    set py [expr {$l + $gy}]
    set sw [doric::draw::snap [expr {2 * $margin + $gc * $px - $gx}]]
    set sh [doric::draw::snap [expr {2 * $margin + $gr * $py - $gy}]]

    begin_cell $name
    # bottom plate, one metal3 sheet
    doric::draw::rect metal3 0 0 $sw $sh
    set bot [list 0 0 $sw [expr {$margin - $gy / 2.0 - $leg / 2.0}]]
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

    # metal5 spines, one a capacitor, right of the sheet
    for {set i 1} {$i <= $k} {incr i} {
        set sx [expr {$sw + ($i - 1) * $spine_pitch}]
        set box [list $sx 0 [expr {$sx + $spine}] $sh]
        doric::draw::pin C$i metal5 $i {*}$box
        dict set ports C$i $box
        set spx($i) [expr {$sx + $spine / 2.0}]
    }

    # metal4 tracks across each active row, via4 down from the spine
    set lands {}
    for {set r 1} {$r < $gr - 1} {incr r} {
        set y [expr {$margin + $r * $py}]
        for {set i 1} {$i <= $k} {incr i} {
            set y0 [expr {$y + $first + ($i - 1) * $pitch}]
            doric::draw::rect metal4 $margin $y0 $spx($i) [expr {$y0 + $track}]
            lappend lands [list $spx($i) [expr {$y0 + $track / 2.0}]]
        }
    }

    # contacts: a unit's strip under its own track, a dummy's under its strap
    set body {}
    set count [lrepeat $k 0]
    set nd 0
    set vias {}
    set strips {}
    for {set r 0} {$r < $gr} {incr r} {
        for {set c 0} {$c < $gc} {incr c} {
            set x [expr {$margin + $c * $px}]
            set y [expr {$margin + $r * $py}]
            set cap [lindex $grid $r $c]
            set sx0 [expr {$x + $inset}]
            set sx1 [expr {$x + $w - $inset}]
            if {$cap == 0} {
                set sy0 [expr {$y + $inset}]
                set cx [doric::draw::snap [expr {$x + $w / 2.0}]]
                set vy [doric::draw::snap [expr {$y - $gy / 2.0}]]
                doric::draw::rect metal4 [expr {$sx0 - $edge}] [expr {$sy0 - $edge}] \
                    [expr {$sx1 + $edge}] [expr {$y + $strap}]
                doric::draw::rect metal4 [expr {$cx - $leg / 2.0}] [expr {$vy - $leg / 2.0}] \
                    [expr {$cx + $leg / 2.0}] [expr {$sy0 - $edge}]
                lappend vias [list $cx $vy]
                incr nd
                lappend body "XD$nd BOT BOT $model w=[res_um $w] l=[res_um $l]"
            } else {
                set sy0 [expr {$y + $first + ($cap - 1) * $pitch + $edge}]
                set n [expr {[lindex $count [expr {$cap - 1}]] + 1}]
                lset count [expr {$cap - 1}] $n
                lappend body "XC${cap}_$n C$cap BOT $model w=[res_um $w] l=[res_um $l]"
            }
            lappend strips [list $sx0 $sy0 $sx1 [expr {$sy0 + $strip}]]
        }
    }
    if {$count ne $caps} {
        error "doric::mim_array: the grid holds {$count} units, not {$caps}"
    }
    foreach s $strips { doric::draw::rect mimcc {*}$s }
    foreach v $vias { doric::draw::via via3 {*}$v }
    foreach v $lands { doric::draw::via via4 {*}$v }

    set order {}
    for {set i 1} {$i <= $k} {incr i} { lappend order C$i }
    set about "[join $order :] = [join $caps :] units of $model, w [res_um $w] um, l [res_um $l] um, on a [dict get $p rows] x [dict get $p columns] grid, $kind placement, one ring of dummies on BOT, no guard ring"
    write_views $name [list {*}$order BOT] $body $about
    dict set ports BOT $bot
    dict set ports bbox [list 0 0 [expr {$sw + ($k - 1) * $spine_pitch + $spine}] $sh]
    dict for {key b} $ports {
        dict set ports $key [lmap v $b {res_um [doric::draw::snap $v]}]
    }
    dict set ports placement $kind
    return $ports
}
