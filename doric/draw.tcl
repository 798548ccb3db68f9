namespace eval doric::draw {
    # um, one internal unit of sky130A (magscale 1 2)
    variable grid 0.005
}

# um to internal units
proc doric::draw::i {um} {
    set n [expr {$um / 0.005}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "doric: $um um is off the 5 nm grid"
    }
    return $r
}

# snap to grid, half away from zero
proc doric::draw::snap {um} {
    return [expr {round($um / 0.005) * 0.005}]
}

proc doric::draw::setbox {x0 y0 x1 y1} {
    magic::box values [i $x0] [i $y0] [i $x1] [i $y1]
}

proc doric::draw::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "doric: empty $layer box $x0 $y0 $x1 $y1"
    }
    setbox $x0 $y0 $x1 $y1
    magic::paint $layer
}

# contact centred on cx cy
proc doric::draw::via {kind cx cy {w 0} {h 0}} {
    switch -- $kind {
        mcon { set lo locali; set hi metal1; set min [doric::rule mcon.magic]
               set elo 0.0; set ehi [doric::rule m1.5] }
        via1 { set lo metal1; set hi metal2; set min [doric::rule via1.magic]
               set elo [expr {[doric::rule via.5a] - [doric::rule via.4a]}]
               set ehi [expr {[doric::rule via.5a] - [doric::rule via.4a]}] }
        via2 { set lo metal2; set hi metal3; set min [doric::rule via2.magic]
               set elo [expr {[doric::rule via2.5] - [doric::rule via2.4]}]
               set ehi [doric::rule m3.4] }
        via3 { set lo metal3; set hi metal4; set min [doric::rule via3.magic]
               set elo [expr {[doric::rule via3.5] - [doric::rule via3.4]}]
               set ehi [expr {[doric::rule m4.3] - [doric::rule via3.4]}] }
        via4 { set lo metal4; set hi metal5; set min [doric::rule via4.magic]
               set elo 0.0
               set ehi [expr {[doric::rule m5.3] - [doric::rule via4.4]}] }
        default { error "doric: unknown contact kind $kind" }
    }
    if {$w < $min} { set w $min }
    if {$h < $min} { set h $min }
    set x0 [snap [expr {$cx - $w / 2.0}]]
    set y0 [snap [expr {$cy - $h / 2.0}]]
    set x1 [snap [expr {$x0 + $w}]]
    set y1 [snap [expr {$y0 + $h}]]
    # grow the metals round the cut (mcon: metal1 only), so that one-direction
    # enclosure rules hold every way
    if {$elo > 0} {
        rect $lo [expr {$x0 - $elo}] [expr {$y0 - $elo}] [expr {$x1 + $elo}] [expr {$y1 + $elo}]
    } else {
        rect $lo $x0 $y0 $x1 $y1
    }
    rect $hi [expr {$x0 - $ehi}] [expr {$y0 - $ehi}] [expr {$x1 + $ehi}] [expr {$y1 + $ehi}]
    rect $kind $x0 $y0 $x1 $y1
}

# tap strip over the box; endgap: contact inset at the ends, metal 0: no mcon or metal1
proc doric::draw::tap_strip {kind x0 y0 x1 y1 {endgap 0} {metal 1}} {
    switch -- $kind {
        ptap   { set diff psubdiff;   set cont psubdiffcont }
        ntap   { set diff nsubdiff;   set cont nsubdiffcont }
        mvptap { set diff mvpsubdiff; set cont mvpsubdiffcont }
        mvntap { set diff mvnsubdiff; set cont mvnsubdiffcont }
        default { error "doric: unknown tap kind $kind" }
    }
    rect $diff $x0 $y0 $x1 $y1
    # contact inset, licon.7 at the ends
    set e7 [expr {max([doric::rule licon.7], $endgap)}]
    set e5 [doric::rule licon.5c]
    if {($x1 - $x0) >= ($y1 - $y0)} {
        set cx0 [expr {$x0 + $e7}]; set cx1 [expr {$x1 - $e7}]
        set cy0 [expr {$y0 + $e5}]; set cy1 [expr {$y1 - $e5}]
    } else {
        set cx0 [expr {$x0 + $e5}]; set cx1 [expr {$x1 - $e5}]
        set cy0 [expr {$y0 + $e7}]; set cy1 [expr {$y1 - $e7}]
    }
    rect $cont $cx0 $cy0 $cx1 $cy1
    rect locali $x0 $y0 $x1 $y1
    if {$metal} {
        rect mcon $cx0 $cy0 $cx1 $cy1
        rect metal1 $x0 $y0 $x1 $y1
    }
}

# port label
proc doric::draw::pin {name layer index x0 y0 x1 y1} {
    # paint the shape under the label too, so that it sits on metal of the top cell
    rect $layer $x0 $y0 $x1 $y1
    setbox $x0 $y0 $x1 $y1
    magic::label $name FreeSans 80 0 0 0 c $layer
    magic::port make $index
    magic::port class inout
    magic::port use signal
}
