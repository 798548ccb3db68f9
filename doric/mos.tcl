namespace eval doric::mos {
    # unit cells drawn in this run
    variable units_drawn {}
    # kit devices: polarity, 5 V, least l in um (the generator's lmin)
    variable devices {
        nfet_01v8      {pol n hv 0 lmin 0.15}
        nfet_01v8_lvt  {pol n hv 0 lmin 0.15}
        pfet_01v8      {pol p hv 0 lmin 0.15}
        pfet_01v8_hvt  {pol p hv 0 lmin 0.15}
        pfet_01v8_lvt  {pol p hv 0 lmin 0.35}
        nfet_g5v0d10v5 {pol n hv 1 lmin 0.50}
        pfet_g5v0d10v5 {pol p hv 1 lmin 0.50}
    }
    # kit unit (guard 0, nf 1, gate contact below), um from its lower left
    # corner, read from the generator's cells: diffusion at x0 and y0, gate
    # pad's metal1 from gy0 to gy1, outline l + dx by w + dy; the p unit
    # carries its own n-well 0.18 um round the diffusion
    variable unit {
        n {x0 0.00 y0 0.44 gy0 0.05  gy1 0.28  dx 0.58 dy 0.57}
        p {x0 0.18 y0 0.50 gy0 0.065 gy1 0.295 dx 0.94 dy 0.81}
    }
    # diffusion beyond the gate on each side, and the source and drain
    # metal1 column's centre from the diffusion's edge
    variable sd 0.29
    variable col 0.145
    # wire width, metal2 row space, stub width, um
    variable wire  0.32
    variable space 0.20
    variable stub  0.23
    # first and last diffusion from the ring
    variable edge  0.50
    # draw 1 um inside LU.2 and LU.3
    variable lu_margin 1.0
}

proc doric::mos::device {dev} {
    variable devices
    return [dict get $devices $dev]
}

# spice length, no trailing zeros
proc doric::mos::um {v} {
    set s [format %.3f $v]
    if {[string first . $s] >= 0} {
        set s [string trimright [string trimright $s 0] .]
    }
    if {$s eq "-0"} { set s 0 }
    return $s
}

# mirror-symmetric row of COUNTS {role n ...}, at most one odd count (the centre)
proc doric::mos::sym_row {counts} {
    set total 0
    set odd {}
    foreach {role n} $counts {
        incr total $n
        if {$n % 2} { lappend odd $role }
    }
    if {[llength $odd] > 1} {
        error "doric: counts $counts have more than one odd count"
    }
    set half [expr {$total / 2}]
    set left [deal [lmap {role n} $counts {list $role [expr {$n / 2}]}] $half]
    set row $left
    if {[llength $odd]} { lappend row [lindex $odd 0] }
    return [concat $row [lreverse $left]]
}

# HALF slots spread evenly over {role n} pairs: each slot to the role
# furthest behind its share, the earlier role on a tie
proc doric::mos::deal {pairs half} {
    set placed [dict create]
    set out {}
    for {set i 0} {$i < $half} {incr i} {
        set best ""
        set most -1e9
        foreach pair $pairs {
            lassign $pair role n
            if {$n == 0} continue
            set got [expr {[dict exists $placed $role] ? [dict get $placed $role] : 0}]
            if {$got >= $n} continue
            set behind [expr {double($n) * ($i + 1) / $half - $got}]
            if {$behind > $most + 1e-9} { set most $behind; set best $role }
        }
        lappend out $best
        dict incr placed $best
    }
    return $out
}

# units dealt in turn over {role n} pairs
proc doric::mos::turns {pairs} {
    set left [dict create {*}[concat {*}$pairs]]
    set out {}
    while {1} {
        set any 0
        foreach pair $pairs {
            set role [lindex $pair 0]
            if {[dict get $left $role] > 0} {
                lappend out $role
                dict incr left $role -1
                set any 1
            }
        }
        if {!$any} break
    }
    return $out
}

# geometry of the whole cell, without magic: units, tracks, spines, ring's inner size, tap distance
# rows: lists of roles, bottom first (one or two); roles: role -> {d NET g NET}, D a dummy
proc doric::mos::plan {p rows roles} {
    variable unit
    variable sd
    variable col
    variable wire
    variable space
    variable edge
    set dev [device [dict get $p device]]
    set u [dict get $unit [dict get $dev pol]]
    set w [dict get $p w]
    set l [dict get $p l]
    set body [dict get $p body]
    set dummies [dict get $p dummies]
    foreach k {x0 y0 gy0 gy1 dx dy} { set $k [dict get $u $k] }
    set dw [expr {$l + 2 * $sd}]
    set wu [expr {$l + $dx}]
    set hu [expr {$w + $dy}]
    set gap [doric::rule [expr {[dict get $dev hv] ? "difftap.15a" : "difftap.3"}]]
    set pitch [expr {$dw + $gap}]
    set step [expr {$wire + $space}]
    set ring_gap [expr {max($space, [doric::rule m1.3b])}]

    # nets of each side, nearest the row first
    set dnets {}
    set gnets {}
    foreach row $rows {
        foreach role $row {
            if {$role eq "D"} continue
            set d [dict get $roles $role d]
            set g [dict get $roles $role g]
            if {$d ni $dnets} { lappend dnets $d }
            if {$g ni $gnets} { lappend gnets $g }
        }
    }
    set dnets [lsort -dictionary $dnets]
    set gnets [lsort -dictionary $gnets]
    lappend dnets S
    if {$dummies > 0} {
        if {$body ni $dnets} { lappend dnets $body }
        lappend gnets $body
    }

    # spines: nets on more than one track, save the body (each body track meets the ring)
    set nrows [llength $rows]
    set spines {}
    if {$nrows == 2} {
        foreach net [concat $dnets $gnets] {
            if {$net ne $body && $net ni $spines} { lappend spines $net }
        }
    }
    set lz [expr {$edge + [llength $spines] * $step}]
    set n [llength [lindex $rows 0]]
    set iw [doric::draw::snap [expr {$lz + ($n - 1) * $pitch + $dw + $edge}]]

    # rows and tracks bottom up
    set nd [llength $dnets]
    set ng [llength $gnets]
    set zg [expr {$ring_gap + $ng * $step}]
    set tracks {}
    set rowy {}
    set y $zg
    for {set r 0} {$r < $nrows} {incr r} {
        # row 0: gate tracks below, source and drain above; row 1 turned over
        if {$r == 0} {
            lassign [list $gnets g $dnets d] below kb above ka
        } else {
            set y [expr {$y + $nd * $step}]
            lassign [list $dnets d $gnets g] below kb above ka
        }
        for {set j 0} {$j < [llength $below]} {incr j} {
            lappend tracks [list [lindex $below $j] $r $kb [expr {$y - $space - $j * $step - $wire}]]
        }
        lappend rowy $y
        set top [expr {$y + $hu}]
        for {set j 0} {$j < [llength $above]} {incr j} {
            lappend tracks [list [lindex $above $j] $r $ka [expr {$top + $space + $j * $step}]]
        }
        if {$r == 0} {
            set y [expr {$top + $space + $nd * $step}]
        } else {
            set y [expr {$top + $space + ($ng - 1) * $step + $wire + $ring_gap}]
        }
    }
    if {$nrows == 1} {
        set y [expr {$y - $space + $ring_gap}]
    }
    set ih [doric::draw::snap $y]
    set tracks [lmap t $tracks {lreplace $t 3 3 [doric::draw::snap [lindex $t 3]]}]

    # units: slot, row, role, flips, diffusion box, origin, source, drain and gate x
    set units {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        for {set i 0} {$i < $n} {incr i} {
            set role [lindex $row $i]
            set xa [doric::draw::snap [expr {$lz + $i * $pitch}]]
            set xb [doric::draw::snap [expr {$xa + $dw}]]
            # right half mirrored, so that the row is symmetric in its source and drain sides too
            set side [expr {2 * $i + 1 > $n}]
            set ox [doric::draw::snap [expr {$xa - $x0}]]
            set oy [doric::draw::snap [lindex $rowy $r]]
            if {$r == 0} {
                set ya [doric::draw::snap [expr {$oy + $y0}]]
                set gya [expr {$oy + $gy0}]
                set gyb [expr {$oy + $gy1}]
            } else {
                set ya [doric::draw::snap [expr {$oy + $hu - $y0 - $w}]]
                set gya [expr {$oy + $hu - $gy1}]
                set gyb [expr {$oy + $hu - $gy0}]
            }
            set yb [doric::draw::snap [expr {$ya + $w}]]
            set left [doric::draw::snap [expr {$xa + $col}]]
            set right [doric::draw::snap [expr {$xb - $col}]]
            set gx [doric::draw::snap [expr {($xa + $xb) / 2.0}]]
            if {$side} {
                set sx $right; set dx $left
            } else {
                set sx $left; set dx $right
            }
            lappend units [dict create row $r slot $i role $role sideways $side upsidedown $r \
                box [list $xa $ya $xb $yb] origin [list $ox $oy] sx $sx dx $dx gx $gx gate [list $gya $gyb]]
        }
    }

    set far [farthest [lmap un $units {dict get $un box}] $iw $ih]
    return [dict create units $units tracks $tracks spines $spines iw $iw ih $ih \
        wu $wu hu $hu far $far pitch $pitch]
}

# farthest point of the boxes from a ring round 0 0 IW IH, taken across
# and along apart, since the ring is a rectangle round them
proc doric::mos::farthest {boxes iw ih} {
    set far 0.0
    foreach box $boxes {
        lassign $box xa ya xb yb
        set cx [expr {min(max($iw / 2.0, $xa), $xb)}]
        set cy [expr {min(max($ih / 2.0, $ya), $yb)}]
        set d [expr {min(min($cx, $iw - $cx), min($cy, $ih - $cy))}]
        set far [expr {max($far, $d)}]
    }
    return $far
}

# tap distance against LU.2 and LU.3
proc doric::mos::lu_check {prim p plan} {
    variable lu_margin
    set limit [expr {[doric::rule LU.3] - $lu_margin}]
    set far [dict get $plan far]
    if {$far > $limit + 1e-9} {
        error "doric::$prim: key w is [dict get $p w] um; the farthest diffusion would lie [format %.2f $far] um from the tap ring, over $limit um (LU.2, LU.3)"
    }
}

# body net against the device and the ports of the cell, in any case
proc doric::mos::body_check {prim p ports} {
    set body [dict get $p body]
    set dev [dict get $p device]
    # an nmos p-tap ring is on the substrate, and an isolated p-well is not drawn
    if {[string toupper $body] eq "S" && [dict get [device $dev] pol] eq "n"} {
        error "doric::$prim: key body is $body on $dev; an NMOS p-tap ring ties the body to the substrate, so the sources would be on the substrate's net: give the substrate's net"
    }
    if {$body eq "S"} return
    if {[string toupper $body] eq "S"} {
        error "doric::$prim: key body is $body; spice reads it as S, so write S for a body on the sources"
    }
    foreach port $ports {
        if {[string toupper $body] eq [string toupper $port]} {
            error "doric::$prim: key body is $body, a net of the devices themselves"
        }
    }
    if {[string tolower $body] eq "bbox"} {
        error "doric::$prim: key body is $body, the name of the returned outline"
    }
}

# l against the device, w and l on 10 nm
proc doric::mos::l_check {prim p} {
    set lmin [dict get [device [dict get $p device]] lmin]
    if {[dict get $p l] < $lmin - 1e-9} {
        error "doric::$prim: key l is [dict get $p l] um; [dict get $p device] needs $lmin um at least"
    }
    # the generator centres the unit and draws an odd number of 5 nm steps 5 nm larger
    foreach key {w l} {
        if {round([dict get $p $key] / 0.005) % 2} {
            error "doric::$prim: key $key is [dict get $p $key] um; the kit's generator centres the unit, so $key must be on the 10 nm grid"
        }
    }
}

# draw the cell from its plan; ports in order, body last unless it is S
proc doric::mos::build {prim name p plan roles ports} {
    variable units_drawn
    variable wire
    variable stub
    set dev [dict get $p device]
    set info [device $dev]
    set model sky130_fd_pr__$dev
    set w [dict get $p w]
    set l [dict get $p l]
    set body [dict get $p body]
    set r [dict get $p ring]
    set iw [dict get $plan iw]
    set ih [dict get $plan ih]
    set half [expr {$wire / 2.0}]
    set sh [expr {$stub / 2.0}]

    doric::begin_cell $name
    # the kit generator hands back a unit cell drawn earlier in the run;
    # drop the ones drawn here before and draw afresh
    set all [magic::cellname list allcells]
    foreach c $units_drawn {
        if {$c in $all} { magic::cellname delete $c }
    }
    set units_drawn {}

    # units, drawn and flattened
    set gen [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    set want [list [doric::draw::i [dict get $plan wu]] [doric::draw::i [dict get $plan hu]]]
    foreach un [dict get $plan units] {
        lassign [dict get $un origin] ox oy
        set inst u_[dict get $un row]_[dict get $un slot]
        doric::draw::setbox $ox $oy $ox $oy
        set before [magic::cellname list allcells]
        magic::gencell sky130::$model $inst {*}$gen
        foreach c [magic::cellname list allcells] {
            if {$c ni $before} { lappend units_drawn $c }
        }
        magic::select cell $inst
        lassign [magic::box values] bx0 by0 bx1 by1
        set got [list [expr {$bx1 - $bx0}] [expr {$by1 - $by0}]]
        if {$got ne $want || $bx0 != [doric::draw::i $ox] || $by0 != [doric::draw::i $oy]} {
            error "doric::$prim: the kit's generator drew $dev at $bx0 $by0 over $got (internal units), not at [doric::draw::i $ox] [doric::draw::i $oy] over $want"
        }
        # flips keep the outline in place
        if {[dict get $un sideways]} { magic::sideways }
        if {[dict get $un upsidedown]} { magic::upsidedown }
        # flatten, so that the top cell holds the diffusion (latch-up test) and the n-well
        magic::flatten -doinplace $inst
    }

    # stubs to the tracks
    set reach [dict create]   ;# track index -> rightmost x
    set tracks [dict get $plan tracks]
    foreach un [dict get $plan units] {
        set role [dict get $un role]
        set rr [dict get $un row]
        lassign [dict get $un box] xa ya xb yb
        if {$role eq "D"} {
            set dnet $body; set gnet $body; set snet $body
        } else {
            set dnet [dict get $roles $role d]
            set gnet [dict get $roles $role g]
            set snet S
        }
        foreach {kind net x} [list d $snet [dict get $un sx] d $dnet [dict get $un dx] g $gnet [dict get $un gx]] {
            set k [track_of $tracks $net $rr $kind]
            set ty [lindex $tracks $k 3]
            if {$kind eq "d"} {
                if {$rr == 0} {
                    doric::draw::rect metal1 [expr {$x - $sh}] [expr {$yb - 0.20}] [expr {$x + $sh}] [expr {$ty + $wire}]
                } else {
                    doric::draw::rect metal1 [expr {$x - $sh}] $ty [expr {$x + $sh}] [expr {$ya + 0.20}]
                }
            } else {
                lassign [dict get $un gate] gya gyb
                if {$rr == 0} {
                    doric::draw::rect metal1 [expr {$x - $sh}] $ty [expr {$x + $sh}] $gyb
                } else {
                    doric::draw::rect metal1 [expr {$x - $sh}] $gya [expr {$x + $sh}] [expr {$ty + $wire}]
                }
            }
            doric::draw::via via1 $x [expr {$ty + $half}] [expr {$wire - 0.06}] [expr {$wire - 0.06}]
            if {![dict exists $reach $k] || [dict get $reach $k] < $x} { dict set reach $k $x }
        }
        # a dummy's source and drain pads share a track; bridge them, since
        # at small l the gap between them is under m1.2
        if {$snet eq $dnet} {
            set ty [lindex $tracks [track_of $tracks $snet $rr d] 3]
            set xs [lsort -real [list [dict get $un sx] [dict get $un dx]]]
            doric::draw::rect metal1 [expr {[lindex $xs 0] - $half}] $ty [expr {[lindex $xs 1] + $half}] [expr {$ty + $wire}]
        }
    }

    # tracks from the ring's outer left edge; the body's meet the ring
    set spines [dict get $plan spines]
    set step [expr {$wire + $doric::mos::space}]
    set first [dict create]
    set spine_y [dict create]
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        lassign [lindex $tracks $k] net rr kind ty
        set x1 [expr {[dict exists $reach $k] ? [dict get $reach $k] + $half : $doric::mos::edge}]
        doric::draw::rect metal2 [expr {-$r}] $ty $x1 [expr {$ty + $wire}]
        if {$net eq $body} {
            doric::draw::via via1 [expr {-$r / 2.0}] [expr {$ty + $half}] [expr {$wire - 0.06}] [expr {$wire - 0.06}]
        }
        set si [lsearch -exact $spines $net]
        if {$si >= 0} {
            set sx [expr {$doric::mos::edge - $doric::mos::space + $si * $step + $half}]
            doric::draw::via via1 $sx [expr {$ty + $half}] [expr {$wire - 0.06}] [expr {$wire - 0.06}]
            dict lappend spine_y $net $ty
        }
        if {![dict exists $first $net]} { dict set first $net $ty }
    }
    foreach net $spines {
        set ys [lsort -real [dict get $spine_y $net]]
        set si [lsearch -exact $spines $net]
        set sx [expr {$doric::mos::edge - $doric::mos::space + $si * $step + $half}]
        doric::draw::rect metal1 [expr {$sx - $half}] [lindex $ys 0] [expr {$sx + $half}] [expr {[lindex $ys end] + $wire}]
    }

    # ring
    set kind [expr {[dict get $info pol] eq "n" ? "ptap" : "ntap"}]
    set rp [dict create kind $kind width $iw height $ih ring $r net $body \
        well [expr {$kind eq "ntap" ? "fill" : "ring"}] hv [dict get $info hv]]
    set rbox [doric::draw_ring $rp 0 0]
    lassign $rbox bx0 by0 bx1 by1

    # ports: track nets over the ring's left side, the body on its bottom side
    set out [dict create]
    set index 0
    foreach port $ports {
        incr index
        if {$port eq $body} {
            set box [list $bx0 $by0 $bx1 [expr {$by0 + $r}]]
            doric::draw::pin $port metal1 $index {*}$box
        } else {
            if {![dict exists $first $port]} {
                error "doric::$prim: port $port has no track"
            }
            set ty [dict get $first $port]
            set box [list [expr {-$r}] $ty 0 [expr {$ty + $wire}]]
            doric::draw::pin $port metal2 $index {*}$box
        }
        dict set out $port $box
    }
    if {$kind eq "ntap"} {
        set e [doric::rule [expr {[dict get $info hv] ? "difftap.19" : "difftap.10"}]]
        set rbox [list [expr {$bx0 - $e}] [expr {$by0 - $e}] [expr {$bx1 + $e}] [expr {$by1 + $e}]]
    }
    return [list $out $rbox]
}

# index of the track of NET on row R, side KIND
proc doric::mos::track_of {tracks net r kind} {
    set k 0
    foreach t $tracks {
        lassign $t tnet tr tkind
        if {$tnet eq $net && $tr == $r && $tkind eq $kind} { return $k }
        incr k
    }
    error "doric: no track of $net on row $r ($kind side)"
}

# device line
proc doric::mos::line {name d g s b p} {
    return "$name $d $g $s $b sky130_fd_pr__[dict get $p device] w=[um [dict get $p w]] l=[um [dict get $p l]]"
}

# ports rounded to the grid, with the outline
proc doric::mos::finish {out rbox} {
    dict set out bbox $rbox
    dict for {k b} $out {
        dict set out $k [lmap v $b {um [doric::draw::snap $v]}]
    }
    return $out
}
