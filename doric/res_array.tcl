namespace eval doric::res_array_spec {
    # unit cells drawn in this run
    variable units_drawn {}
    variable spec {
        {device  enum {res_xhigh_po_0p35 res_xhigh_po_0p69 res_xhigh_po_1p41
                       res_xhigh_po_2p85 res_xhigh_po_5p73
                       res_high_po_0p35 res_high_po_0p69 res_high_po_1p41
                       res_high_po_2p85 res_high_po_5p73 res_generic_pd} -}
        {w       um   {0.35 10}     0.42}
        {l       um   {0.51 100}    -}
        {units   int  {1 32}        -}
        {pattern enum {ABAB ABBA}   ABAB}
        {dummies int  {1 4}         1}
        {body    net  {}            -}
        {ring    um   {0.29 10}     0.34}
        {kit     word {}            sky130A}
    }
    # kit unit outline, um, read from the kit generator's res_device and
    # *_draw procs: w + 2 xo across, l + dl + 2 yo along from its origin
    variable poly {xo 0.00 dl -0.16 yo 2.16  wmin 0 lmin 0.51}
    variable diff {xo 0.02 dl 0.00  yo 0.515 wmin 0.42 lmin 2.10}
    # poly device widths, um
    variable width {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    # wire width and metal2 row space, um
    variable wire  0.32
    variable space 0.20
    # draw 1 um inside LU.3, since the kit's deck grows the n-tap's contacts,
    # not its diffusion, and they stand licon.5c to licon.7 inside it
    variable lu_margin 1.0
}

# device family and unit width
proc doric::res_kind {p} {
    set dev [dict get $p device]
    if {$dev eq "res_generic_pd"} {
        return [list diff [dict get $p w]]
    }
    set tag [lindex [split $dev _] end]
    return [list poly [dict get $doric::res_array_spec::width $tag]]
}

# cross-key limits
proc doric::res_array_limits {prim p given} {
    lassign [res_kind $p] kind w
    set u [set doric::res_array_spec::$kind]
    set dev [dict get $p device]
    if {$kind eq "poly"} {
        if {[dict exists $given w] && abs([dict get $given w] - $w) > 1e-9} {
            error "doric::$prim: key w is [dict get $given w] um; $dev is $w um wide (leave w out)"
        }
    } else {
        if {$w < [dict get $u wmin] - 1e-9} {
            error "doric::$prim: key w is $w um; $dev needs [dict get $u wmin] um at least"
        }
    }
    # keep w and the body on 10 nm, since the generator centres the unit
    # and draws an odd number of 5 nm steps 5 nm larger
    foreach {key v} [list w $w l [expr {[dict get $p l] + [dict get $u dl]}]] {
        set n [expr {round($v / 0.005)}]
        if {$n % 2} {
            error "doric::$prim: key $key is [dict get $p $key] um; the kit's generator centres the unit, so $key must be on the 10 nm grid"
        }
    }
    set l [dict get $p l]
    if {$l < [dict get $u lmin] - 1e-9} {
        error "doric::$prim: key l is $l um; $dev needs [dict get $u lmin] um at least"
    }
    if {[dict get $p pattern] eq "ABBA" && [dict get $p units] < 2} {
        error "doric::$prim: key pattern is ABBA; one unit a resistor is AB, so use ABAB"
    }
    if {$kind eq "diff"} {
        set rmin [expr {[doric::rule nwell.1] - 2 * [doric::rule difftap.10]}]
        if {[dict get $p ring] < $rmin - 1e-9} {
            error "doric::$prim: key ring is [dict get $p ring] um; the n-tap ring of $dev needs $rmin um (nwell.1)"
        }
    }
    # compare body without case, since spice reads names in any case
    set body [dict get $p body]
    if {[string toupper $body] in {A1 A2 B1 B2} || [regexp -nocase {^[AB]_[0-9]+$} $body]} {
        error "doric::$prim: key body is $body, a net of the resistors themselves"
    }
    if {[string tolower $body] eq "bbox"} {
        error "doric::$prim: key body is $body, the name of the returned outline"
    }
}

# row roles, left to right
proc doric::res_row {n pattern dummies} {
    set row [lrepeat $dummies D]
    for {set i 0} {$i < 2 * $n} {incr i} {
        if {$pattern eq "ABAB"} {
            lappend row [expr {$i % 2 ? "B" : "A"}]
        } else {
            lappend row [expr {($i % 4) in {1 2} ? "B" : "A"}]
        }
    }
    return [concat $row [lrepeat $dummies D]]
}

# strip boundaries keeping centroids
proc doric::res_strip_slots {n dummies} {
    set cnt [expr {2 * ($n + $dummies)}]
    set out {}
    for {set b 1} {$b < $cnt} {incr b} {
        set m [expr {$b - $dummies}]
        if {$m <= 0 || $m >= 2 * $n || $m % 2 == 0} { lappend out $b }
    }
    return $out
}

# row plan with strips
proc doric::res_strip_plan {geo bounds} {
    foreach k {cnt margin step wu xo w ws tsp g} { set $k [dict get $geo $k] }
    set bounds [lsort -integer $bounds]
    set xs {}
    set strips {}
    set shift 0.0
    for {set i 0} {$i < $cnt} {incr i} {
        if {$i in $bounds} {
            set sx [doric::draw::snap [expr {[lindex $xs end] + $wu + $tsp}]]
            lappend strips [list $sx [doric::draw::snap [expr {$sx + $ws}]]]
            set shift [expr {$shift + $g}]
        }
        lappend xs [doric::draw::snap [expr {$margin + $i * $step + $shift}]]
    }
    set iw [doric::draw::snap [expr {2 * $margin + ($cnt - 1) * $step + [llength $bounds] * $g + $wu}]]
    set reach 0.0
    set k 0
    for {set i 0} {$i < $cnt} {incr i} {
        while {$k < [llength $bounds] && [lindex $bounds $k] <= $i} { incr k }
        set lo [expr {$k == 0 ? 0.0 : [lindex $strips [expr {$k - 1}] 1]}]
        set hi [expr {$k == [llength $strips] ? $iw : [lindex $strips $k 0]}]
        set xa [expr {[lindex $xs $i] + $xo}]
        set xb [expr {$xa + $w}]
        set xc [expr {min(max(($lo + $hi) / 2.0, $xa), $xb)}]
        set reach [expr {max($reach, min($xc - $lo, $hi - $xc))}]
    }
    return [dict create xs $xs strips $strips iw $iw reach $reach]
}

# fewest mirrored strips within limit
proc doric::res_strip_bounds {geo n dummies limit} {
    set cnt [dict get $geo cnt]
    set half [expr {$cnt / 2}]
    set slots [res_strip_slots $n $dummies]
    set left [lmap b $slots {expr {$b < $half ? $b : [continue]}}]
    for {set k 0} {$k <= [llength $slots]} {incr k} {
        if {$k % 2 && $half ni $slots} continue
        set pick {}
        set last 0
        for {set j 1} {$j <= $k / 2} {incr j} {
            set ideal [expr {double($cnt) * $j / ($k + 1)}]
            set best {}
            foreach b $left {
                if {$b <= $last} continue
                if {$best eq "" || abs($b - $ideal) < abs($best - $ideal)} { set best $b }
            }
            if {$best eq ""} break
            lappend pick $best
            set last $best
        }
        if {[llength $pick] < $k / 2} continue
        set bounds $pick
        foreach b $pick { lappend bounds [expr {$cnt - $b}] }
        if {$k % 2} { lappend bounds $half }
        set bounds [lsort -integer $bounds]
        if {[dict get [res_strip_plan $geo $bounds] reach] <= $limit + 1e-9} {
            return $bounds
        }
    }
    error "doric::res_array: no set of n-tap strips brings the row within $limit um of a tap"
}

# spice length, no trailing zeros
proc doric::res_um {v} {
    set s [format %.3f $v]
    if {[string first . $s] >= 0} {
        set s [string trimright [string trimright $s 0] .]
    }
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc doric::res_array {name params} {
    namespace upvar ::doric::res_array_spec wire wire space space
    set p [check_params res_array $params $res_array_spec::spec]
    check_kit res_array $p
    res_array_limits res_array $p $params
    lassign [res_kind $p] kind w
    dict set p w $w
    set u [set res_array_spec::$kind]
    set dev [dict get $p device]
    set model sky130_fd_pr__$dev
    set l [dict get $p l]
    set n [dict get $p units]
    set body [dict get $p body]
    set r [dict get $p ring]
    set row [res_row $n [dict get $p pattern] [dict get $p dummies]]
    set cnt [llength $row]

    # unit outline and row step
    set wu [expr {$w + 2 * [dict get $u xo]}]
    set hu [expr {$l + [dict get $u dl] + 2 * [dict get $u yo]}]
    if {$kind eq "poly"} {
        set step [expr {$w + [doric::rule xhrpoly.gap]}]
        set margin [doric::rule poly.9]
    } else {
        set step [expr {$w + [doric::rule rdp.gap]}]
        set margin [doric::rule difftap.3]
    }
    # track rows beyond each end
    set trk(A) [expr {$space}]
    set trk(B) [expr {2 * $space + $wire}]
    set trk(P) [expr {3 * $space + 2 * $wire}]
    # keep m1.3b from the ring, whose metal1 is over 3 um wide for a ring over 3 um
    set zone [expr {3 * $space + 3 * $wire + max($space, [doric::rule m1.3b])}]
    set ih [doric::draw::snap [expr {2 * $zone + $hu}]]
    set y0 $zone
    set y1 [doric::draw::snap [expr {$zone + $hu}]]
    set half [expr {$wire / 2.0}]
    # n-tap strips, res_generic_pd only
    set geo [dict create cnt $cnt margin $margin step $step wu $wu \
        xo [dict get $u xo] w $w ws 0 tsp 0 g 0]
    set bounds {}
    if {$kind eq "diff"} {
        set ws [expr {[doric::rule licon.1] + 2 * [doric::rule licon.5c]}]
        set tsp [expr {max([doric::rule difftap.3] - [dict get $u xo], [doric::rule li.3])}]
        set g [expr {2 * $tsp + $ws - ($step - $wu)}]
        dict set geo ws $ws
        dict set geo tsp $tsp
        dict set geo g $g
        set limit [expr {[doric::rule LU.3] - $res_array_spec::lu_margin}]
        if {$ih / 2.0 > $limit} {
            set bounds [res_strip_bounds $geo $n [dict get $p dummies] $limit]
        }
    }
    set plan [res_strip_plan $geo $bounds]
    # ring inner width
    set iw [dict get $plan iw]

    begin_cell $name
    # the kit generator hands back a unit cell drawn earlier in the run;
    # drop the ones res_array drew and draw afresh
    set all [magic::cellname list allcells]
    foreach c $res_array_spec::units_drawn {
        if {$c in $all} { magic::cellname delete $c }
    }
    set res_array_spec::units_drawn {}
    # units, drawn and flattened
    set xs {}
    set gen [list w $w l $l nx 1 m 1 guard 0]
    set count [dict create A 0 B 0 D 0]
    for {set i 0} {$i < $cnt} {incr i} {
        set role [lindex $row $i]
        set ux [lindex [dict get $plan xs] $i]
        lappend xs [doric::draw::snap [expr {$ux + $wu / 2.0}]]
        dict incr count $role
        doric::draw::setbox $ux $y0 $ux $y0
        set inst [string tolower $role][dict get $count $role]
        set before [magic::cellname list allcells]
        magic::gencell sky130::$model $inst {*}$gen
        foreach c [magic::cellname list allcells] {
            if {$c ni $before} { lappend res_array_spec::units_drawn $c }
        }
        # flatten, since the generator's cell holds no n-well and magic
        # reading the gds back takes such a unit for a p-tap
        magic::flatten -doinplace $inst
    }
    # check the generator's outline
    magic::select top cell
    set want [list [doric::draw::i $margin] [doric::draw::i $y0] \
        [doric::draw::i [doric::draw::snap [expr {$iw - $margin}]]] \
        [doric::draw::i $y1]]
    set got [lrange [magic::box values] 0 3]
    if {$got ne $want} {
        error "doric::res_array: the kit's generator drew $dev over $got (internal units), not $want"
    }

    # n-tap strips, local interconnect only
    set endgap [expr {[doric::rule licon.2] - [doric::rule licon.5c]}]
    foreach s [dict get $plan strips] {
        lassign $s sx0 sx1
        doric::draw::tap_strip ntap $sx0 0 $sx1 $ih $endgap 0
    }

    # units in series
    set body_lines {}
    set ports [dict create]
    set heads {}   ;# {x side what port}: what is A, B (a track) or P (the port)
    foreach res {A B} {
        set idx {}
        for {set i 0} {$i < $cnt} {incr i} {
            if {[lindex $row $i] eq $res} { lappend idx $i }
        }
        for {set k 1} {$k <= $n} {incr k} {
            set x [lindex $xs [lindex $idx [expr {$k - 1}]]]
            set first [expr {$k % 2 ? "bot" : "top"}]
            set second [expr {$k % 2 ? "top" : "bot"}]
            set na [expr {$k == 1 ? "${res}1" : "${res}_[expr {$k - 1}]"}]
            set nb [expr {$k == $n ? "${res}2" : "${res}_$k"}]
            if {$kind eq "poly"} {
                lappend body_lines "X$res$k $na $nb $body $model l=[res_um $l]"
            } else {
                lappend body_lines "X$res$k $na $nb $body $model w=[res_um $w] l=[res_um $l]"
            }
            lappend heads [list $x $first [expr {$k == 1 ? "P" : $res}] ${res}1]
            lappend heads [list $x $second [expr {$k == $n ? "P" : $res}] ${res}2]
            if {$k < $n} {
                set xn [lindex $xs [lindex $idx $k]]
                # link on a metal2 track
                set ty [res_row_y $second $trk($res) $y0 $y1 $wire]
                doric::draw::rect metal2 [expr {$x - $half}] $ty [expr {$xn + $half}] [expr {$ty + $wire}]
            }
        }
    }
    # stubs and vias to rows
    set pin_index {A1 1 A2 2 B1 3 B2 4}
    foreach h $heads {
        lassign $h x side what port
        set off [expr {$what eq "P" ? $trk(P) : $trk($what)}]
        set ty [res_row_y $side $off $y0 $y1 $wire]
        if {$side eq "bot"} {
            doric::draw::rect metal1 [expr {$x - $half}] $ty [expr {$x + $half}] [expr {$y0 + 0.30}]
        } else {
            doric::draw::rect metal1 [expr {$x - $half}] [expr {$y1 - 0.30}] [expr {$x + $half}] [expr {$ty + $wire}]
        }
        doric::draw::via via1 $x [expr {$ty + $wire / 2.0}] [expr {$wire - 0.06}] [expr {$wire - 0.06}]
        if {$what eq "P"} {
            # port strap across the ring
            if {$side eq "bot"} {
                doric::draw::rect metal2 [expr {$x - $half}] [expr {-$r}] [expr {$x + $half}] [expr {$ty + $wire}]
                set box [list [expr {$x - $half}] [expr {-$r}] [expr {$x + $half}] 0]
            } else {
                doric::draw::rect metal2 [expr {$x - $half}] $ty [expr {$x + $half}] [expr {$ih + $r}]
                set box [list [expr {$x - $half}] $ih [expr {$x + $half}] [expr {$ih + $r}]]
            }
            doric::draw::pin $port metal2 [dict get $pin_index $port] {*}$box
            dict set ports $port $box
        }
    }
    # dummy straps to the ring
    set d [dict get $p dummies]
    set xl [lindex $xs [expr {$d - 1}]]
    set xr [lindex $xs [expr {$cnt - $d}]]
    foreach {ya yb} [list [expr {$y0 + 0.06}] [expr {$y0 + 0.40}] [expr {$y1 - 0.40}] [expr {$y1 - 0.06}]] {
        doric::draw::rect metal1 [expr {-$r / 2.0}] $ya [expr {$xl + 0.12}] $yb
        doric::draw::rect metal1 [expr {$xr - 0.12}] $ya [expr {$iw + $r / 2.0}] $yb
    }
    for {set k 1} {$k <= 2 * $d} {incr k} {
        if {$kind eq "poly"} {
            lappend body_lines "XD$k $body $body $body $model l=[res_um $l]"
        } else {
            lappend body_lines "XD$k $body $body $body $model w=[res_um $w] l=[res_um $l]"
        }
    }

    # guard ring, body port left
    if {$kind eq "poly"} {
        set rp [dict create kind ptap width $iw height $ih ring $r net $body well ring]
    } else {
        set rp [dict create kind ntap width $iw height $ih ring $r net $body well fill]
    }
    set rbox [draw_ring $rp 0 0]
    lassign $rbox bx0 by0 bx1 by1
    doric::draw::pin $body metal1 5 $bx0 $by0 [expr {$bx0 + $r}] $by1
    dict set ports $body [list $bx0 $by0 [expr {$bx0 + $r}] $by1]

    set about "two resistors of $n unit(s) of $model, l [res_um $l] um[expr {$kind eq "diff" ? ", w [res_um $w] um" : ""}], [dict get $p pattern], $d dummy unit(s) a side, guard ring on $body"
    write_views $name [list A1 A2 B1 B2 $body] $body_lines $about
    if {$kind eq "diff"} {
        # bbox over the n-well
        set e [doric::rule difftap.10]
        set rbox [list [expr {$bx0 - $e}] [expr {$by0 - $e}] [expr {$bx1 + $e}] [expr {$by1 + $e}]]
    }
    dict set ports bbox $rbox
    dict for {k b} $ports {
        dict set ports $k [lmap v $b {res_um [doric::draw::snap $v]}]
    }
    return $ports
}

# lower edge of a track row
proc doric::res_row_y {side off y0 y1 wire} {
    if {$side eq "bot"} {
        return [expr {$y0 - $off - $wire}]
    }
    return [expr {$y1 + $off}]
}
