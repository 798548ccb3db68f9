namespace eval doric::guard_ring_spec {
    variable spec {
        {kind   enum {ptap ntap}  -}
        {width  um   {0.27 2000}  -}
        {height um   {0.27 2000}  -}
        {ring   um   {0.29 10}    -}
        {net    net  {}           -}
        {well   enum {ring fill}  ring}
        {kit    word {}           sky130A}
    }
}

proc doric::guard_ring {name params} {
    set p [check_params guard_ring $params $guard_ring_spec::spec]
    check_kit guard_ring $p
    guard_ring_limits guard_ring $p
    begin_cell $name
    set box [draw_ring $p 0 0]
    set net [dict get $p net]
    # port on the bottom metal1
    lassign $box x0 y0 x1 y1
    set r [dict get $p ring]
    doric::draw::pin $net metal1 1 $x0 $y0 $x1 [expr {$y0 + $r}]
    set about "[dict get $p kind] guard ring, inner [dict get $p width] x [dict get $p height] um, ring $r um, on $net"
    write_views $name [list $net] {} $about
    return [dict create $net [list $x0 $y0 $x1 [expr {$y0 + $r}]] bbox $box]
}

# cross-key limits
proc doric::guard_ring_limits {prim p} {
    set kind [dict get $p kind]
    set ring [dict get $p ring]
    set e [doric::rule difftap.10]
    # metal1 hole area, m1.7
    set hole [expr {[dict get $p width] * [dict get $p height]}]
    if {$hole < [doric::rule m1.7] - 1e-9} {
        error "doric::$prim: keys width and height give an inner area of $hole um2; the metal1 hole needs [doric::rule m1.7] um2 (m1.7)"
    }
    if {$kind eq "ptap"} {
        if {[dict get $p well] ne "ring"} {
            error "doric::$prim: key well is [dict get $p well]; a ptap ring has no well of its own"
        }
        return
    }
    # n-well width nwell.1, hole nwell.2a
    set wmin [expr {[doric::rule nwell.1] - 2 * $e}]
    if {$ring < $wmin - 1e-9} {
        error "doric::$prim: key ring is $ring um; an ntap ring needs $wmin um (nwell.1)"
    }
    if {[dict get $p well] eq "ring"} {
        set hmin [expr {[doric::rule nwell.2a] + 2 * $e}]
        foreach key {width height} {
            if {[dict get $p $key] < $hmin - 1e-9} {
                error "doric::$prim: key $key is [dict get $p $key] um; an ntap ring with a well ring needs $hmin um inside (nwell.2a)"
            }
        }
    }
}

# ring round the inner area at ox oy; key hv 1 draws the 5 V taps
proc doric::draw_ring {p ox oy} {
    set kind [dict get $p kind]
    set hv [expr {[dict exists $p hv] && [dict get $p hv]}]
    set strip [expr {$hv ? "mv$kind" : $kind}]
    set w [dict get $p width]
    set h [dict get $p height]
    set r [dict get $p ring]
    set x0 [expr {$ox - $r}];       set y0 [expr {$oy - $r}]
    set x1 [expr {$ox + $w + $r}];  set y1 [expr {$oy + $h + $r}]
    set ix0 $ox; set iy0 $oy
    set ix1 [expr {$ox + $w}]; set iy1 [expr {$oy + $h}]
    # sides between bottom and top, contacts ct.2 apart
    set gap [expr {max([doric::rule licon.7], [doric::rule ct.2] - [doric::rule licon.5c])}]
    doric::draw::tap_strip $strip $x0 $y0 $x1 $iy0
    doric::draw::tap_strip $strip $x0 $iy1 $x1 $y1
    doric::draw::tap_strip $strip $x0 $iy0 $ix0 $iy1 $gap
    doric::draw::tap_strip $strip $ix1 $iy0 $x1 $iy1 $gap
    if {$kind eq "ntap"} {
        set e [doric::rule [expr {$hv ? "difftap.19" : "difftap.10"}]]
        if {[dict get $p well] eq "fill"} {
            doric::draw::rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
        } else {
            doric::draw::rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$iy0 + $e}]
            doric::draw::rect nwell [expr {$x0 - $e}] [expr {$iy1 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
            doric::draw::rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$ix0 + $e}] [expr {$y1 + $e}]
            doric::draw::rect nwell [expr {$ix1 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}
