namespace eval doric::pnp_array_spec {
    variable spec {
        {device      enum {W0p68L0p68 W3p40L3p40} -}
        {ratio       enum {4 8 24}                -}
        {pattern     enum {centre}                centre}
        {dummy_rings int  {1 2}                   1}
        {guard_ring  enum {ptap none}             ptap}
        {ring        um   {0.29 10}               0.34}
        {kit         word {}                      sky130A}
    }
    # kit unit, um: side, abutting step (side less 0.13 a side), emitter pad x
    variable unit {
        W0p68L0p68 {cell 3.98 step 3.72 pad0 1.575 pad1 2.405}
        W3p40L3p40 {cell 6.70 step 6.44 pad0 1.825 pad1 4.875}
    }
    # locali ring edges from the cell edge, um, read from the kit's cells
    variable coll_in  0.635
    variable base_out 0.945
    variable base_in  1.305
    variable emit_out 1.615
    # track and bus widths, um
    variable wire 0.40
    variable bus  0.60
}

# core roles, rows bottom first
proc doric::pnp_core {n} {
    switch -- $n {
        4  { return {{D E2 D} {E2 E1 E2} {D E2 D}} }
        8  { return {{E2 E2 E2} {E2 E1 E2} {E2 E2 E2}} }
        24 {
            set rows {}
            for {set r 0} {$r < 5} {incr r} {
                set row {}
                for {set c 0} {$c < 5} {incr c} {
                    lappend row [expr {$r == 2 && $c == 2 ? "E1" : "E2"}]
                }
                lappend rows $row
            }
            return $rows
        }
    }
    error "doric::pnp_array: key ratio is $n, not one of: 4, 8, 24"
}

# core wrapped in dummy rings
proc doric::pnp_grid {n rings} {
    set core [pnp_core $n]
    set k [llength $core]
    set g [expr {$k + 2 * $rings}]
    set grid {}
    for {set r 0} {$r < $g} {incr r} {
        set row {}
        for {set c 0} {$c < $g} {incr c} {
            set cr [expr {$r - $rings}]
            set cc [expr {$c - $rings}]
            if {$cr >= 0 && $cr < $k && $cc >= 0 && $cc < $k} {
                lappend row [lindex $core $cr $cc]
            } else {
                lappend row D
            }
        }
        lappend grid $row
    }
    return $grid
}

proc doric::pnp_array {name params} {
    namespace upvar ::doric::pnp_array_spec unit unit wire wire bus bus \
        coll_in coll_in base_out base_out base_in base_in emit_out emit_out
    set p [check_params pnp_array $params $pnp_array_spec::spec]
    check_kit pnp_array $p
    set dev [dict get $p device]
    set model sky130_fd_pr__pnp_05v5_$dev
    set u [dict get $unit $dev]
    set cell [dict get $u cell]
    set step [dict get $u step]
    set pad0 [dict get $u pad0]
    set pad1 [dict get $u pad1]
    set n [dict get $p ratio]
    set grid [pnp_grid $n [dict get $p dummy_rings]]
    set g [llength $grid]
    set half [expr {$wire / 2.0}]

    begin_cell $name
    # units, bridges, emitter stubs
    set tracks [dict create]   ;# column,role -> track x and lowest y
    set body {}
    set nd 0
    set nq2 0
    for {set r 0} {$r < $g} {incr r} {
        for {set c 0} {$c < $g} {incr c} {
            set role [lindex $grid $r $c]
            set ux [expr {$c * $step}]
            set uy [expr {$r * $step}]
            doric::draw::setbox $ux $uy $ux $uy
            magic::gencell sky130::$model u_${r}_$c nx 1 ny 1
            set cy [expr {$uy + $cell / 2.0}]
            # base to collector bridge
            doric::draw::rect locali [expr {$ux + $coll_in - 0.05}] [expr {$cy - 0.25}] \
                [expr {$ux + $base_out + 0.05}] [expr {$cy + 0.25}]
            switch -- $role {
                D {
                    # dummy emitter to base
                    doric::draw::rect locali [expr {$ux + $base_in - 0.05}] [expr {$cy - 0.25}] \
                        [expr {$ux + $emit_out + 0.05}] [expr {$cy + 0.25}]
                    incr nd
                    lappend body "XD$nd VSS VSS VSS $model"
                }
                E1 - E2 {
                    # stub to the channel track
                    set chx [expr {$ux + $pad1 + ($step - ($pad1 - $pad0)) / 2.0}]
                    set tx [doric::draw::snap [expr {$role eq "E2" ? $chx - 0.45 : $chx + 0.45}]]
                    set sy [doric::draw::snap $cy]
                    doric::draw::rect metal1 [expr {$ux + $pad1 - 0.10}] [expr {$sy - $half}] \
                        [expr {$tx + $half}] [expr {$sy + $half}]
                    doric::draw::via via1 $tx $sy [expr {$wire - 0.06}] [expr {$wire - 0.06}]
                    set key $c,$role
                    if {![dict exists $tracks $key] || [lindex [dict get $tracks $key] 1] > $sy} {
                        dict set tracks $key [list $tx $sy]
                    }
                    if {$role eq "E1"} {
                        lappend body "XQ1 VSS VSS E1 $model"
                    } else {
                        incr nq2
                        lappend body "XQ2_$nq2 VSS VSS E2 $model"
                    }
                }
            }
        }
    }
    if {$nq2 != $n} {
        error "doric::pnp_array: the grid holds $nq2 units of Q2, not $n"
    }

    # outer collector edge, guard ring
    set a0 0.13
    set a1 [expr {$g * $step + 0.13}]
    set top $a1
    set left $a0
    set right $a1
    set ports [dict create]
    if {[dict get $p guard_ring] eq "ptap"} {
        set gap [expr {[doric::rule difftap.3] + 0.03}]
        set r [dict get $p ring]
        set i0 [expr {$a0 - $gap}]
        set i1 [expr {$a1 + $gap}]
        set rp [dict create kind ptap width [expr {$i1 - $i0}] height [expr {$i1 - $i0}] \
                    ring $r net VSS well ring kit [dict get $p kit]]
        set rbox [draw_ring $rp $i0 $i0]
        # ring to outer collectors
        for {set k 0} {$k < $g} {incr k} {
            set m [expr {$k * $step + $cell / 2.0}]
            foreach {x0 y0 x1 y1} [list \
                    [expr {$i0 - 0.05}] [expr {$m - 0.25}] [expr {$a0 + 0.20}] [expr {$m + 0.25}] \
                    [expr {$a1 - 0.20}] [expr {$m - 0.25}] [expr {$i1 + 0.05}] [expr {$m + 0.25}] \
                    [expr {$m - 0.25}] [expr {$i0 - 0.05}] [expr {$m + 0.25}] [expr {$a0 + 0.20}] \
                    [expr {$m - 0.25}] [expr {$a1 - 0.20}] [expr {$m + 0.25}] [expr {$i1 + 0.05}]] {
                doric::draw::rect locali $x0 $y0 $x1 $y1
            }
        }
        lassign $rbox left y0 right top
        # VSS on the ring's bottom metal1
        doric::draw::pin VSS metal1 3 $left $y0 $right [expr {$y0 + $r}]
        dict set ports VSS [list $left $y0 $right [expr {$y0 + $r}]]
    } else {
        # VSS strip over bottom collectors
        set y0 0.13
        set y1 [expr {0.13 + 0.40}]
        doric::draw::rect locali $a0 $y0 $a1 $y1
        doric::draw::rect mcon [expr {$a0 + 0.20}] [expr {$y0 + 0.115}] \
            [expr {$a1 - 0.20}] [expr {$y1 - 0.115}]
        doric::draw::pin VSS metal1 3 $a0 $y0 $a1 $y1
        dict set ports VSS [list $a0 $y0 $a1 $y1]
    }

    # metal3 buses, E1 above E2
    set e2y0 [doric::draw::snap [expr {$top + 0.60}]]
    set e2y1 [expr {$e2y0 + $bus}]
    set e1y0 [expr {$e2y1 + 0.60}]
    set e1y1 [expr {$e1y0 + $bus}]
    foreach key [lsort [dict keys $tracks]] {
        lassign [dict get $tracks $key] tx ty
        set role [lindex [split $key ,] 1]
        if {$role eq "E2"} { set by0 $e2y0; set by1 $e2y1 } else { set by0 $e1y0; set by1 $e1y1 }
        doric::draw::rect metal2 [expr {$tx - $half}] [expr {$ty - $half}] \
            [expr {$tx + $half}] $by1
        doric::draw::via via2 $tx [expr {($by0 + $by1) / 2.0}] 0.30 0.30
    }
    doric::draw::pin E1 metal3 1 $left $e1y0 $right $e1y1
    doric::draw::pin E2 metal3 2 $left $e2y0 $right $e2y1
    dict set ports E1 [list $left $e1y0 $right $e1y1]
    dict set ports E2 [list $left $e2y0 $right $e2y1]

    set about "1:$n common-centroid array of $model, Q1 in the centre, [dict get $p dummy_rings] ring(s) of dummies, guard ring [dict get $p guard_ring]"
    write_views $name {E1 E2 VSS} $body $about
    dict set ports bbox [list $left $left $right $e1y1]
    return $ports
}
