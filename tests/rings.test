namespace eval ring {}

# area of LAYERS in a band; tiles of one plane never overlap in magic,
# so their areas add
proc ring::covered {tiles layers band} {
    lassign $band bx0 by0 bx1 by1
    set a 0.0
    foreach layer $layers {
        if {![dict exists $tiles $layer]} continue
        foreach t [dict get $tiles $layer] {
            lassign $t x0 y0 x1 y1
            set w [expr {min($x1, $bx1) - max($x0, $bx0)}]
            set h [expr {min($y1, $by1) - max($y0, $by0)}]
            if {$w > 0 && $h > 0} { set a [expr {$a + $w * $h}] }
        }
    }
    return $a
}

# span along the band's long axis
proc ring::span {tiles layers band} {
    lassign $band bx0 by0 bx1 by1
    set horiz [expr {($bx1 - $bx0) >= ($by1 - $by0)}]
    set ivs {}
    foreach layer $layers {
        if {![dict exists $tiles $layer]} continue
        foreach t [dict get $tiles $layer] {
            lassign $t x0 y0 x1 y1
            if {min($x1, $bx1) <= max($x0, $bx0) || min($y1, $by1) <= max($y0, $by0)} continue
            if {$horiz} {
                lappend ivs [list [expr {max($x0, $bx0)}] [expr {min($x1, $bx1)}]]
            } else {
                lappend ivs [list [expr {max($y0, $by0)}] [expr {min($y1, $by1)}]]
            }
        }
    }
    set len 0.0
    set end -1e9
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {$a > $end} { set len [expr {$len + $b - $a}]; set end $b
        } elseif {$b > $end} { set len [expr {$len + $b - $end}]; set end $b }
    }
    return $len
}

# faults of a ring, empty when whole
proc ring::faults {file p} {
    set tiles [dt::tiles $file]
    set kind [dict get $p kind]
    set w [dict get $p width]
    set h [dict get $p height]
    set r [dict get $p ring]
    set d [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set layers [list diffusion [list $d ${d}cont] locali {locali viali} metal1 {metal1 viali}]
    set sides [list bottom [list [expr {-$r}] [expr {-$r}] [expr {$w + $r}] 0] \
                    top    [list [expr {-$r}] $h [expr {$w + $r}] [expr {$h + $r}]] \
                    left   [list [expr {-$r}] 0 0 $h] \
                    right  [list $w 0 [expr {$w + $r}] $h]]
    set out {}
    foreach {side band} $sides {
        lassign $band x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        foreach {name ls} $layers {
            set c [ring::covered $tiles $ls $band]
            if {abs($c - $area) > 1e-6} {
                lappend out "$side side: $name covers [format %.4f $c] of [format %.4f $area] um2"
            }
        }
        # contact rows at most 0.2 um short of each end
        set long [expr {max($x1 - $x0, $y1 - $y0)}]
        foreach {name ls} [list licon [list ${d}cont] mcon viali] {
            set s [ring::span $tiles $ls $band]
            if {$s < $long - 0.4 - 1e-6 || $s < 0.17 - 1e-6} {
                lappend out "$side side: $name spans [format %.3f $s] of [format %.3f $long] um"
            }
        }
    }
    return $out
}

# planted break across a side
proc ring::cut {file out layers band} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    lassign $band x0 y0 x1 y1
    set res {}
    set layer ""
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $l -> layer]} {
            lappend res $l
            continue
        }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d2]} {
            set a [expr {$a * $scale}]; set b [expr {$b * $scale}]
            set c [expr {$c * $scale}]; set d2 [expr {$d2 * $scale}]
            # keep the tile left and right of the cut, a horizontal side only
            if {$c <= $x0 || $a >= $x1 || $d2 <= $y0 || $b >= $y1} {
                lappend res [format "rect %d %d %d %d" [expr {round($a / $scale)}] [expr {round($b / $scale)}] [expr {round($c / $scale)}] [expr {round($d2 / $scale)}]]
                continue
            }
            if {$a < $x0} {
                lappend res [format "rect %d %d %d %d" [expr {round($a / $scale)}] [expr {round($b / $scale)}] [expr {round($x0 / $scale)}] [expr {round($d2 / $scale)}]]
            }
            if {$c > $x1} {
                lappend res [format "rect %d %d %d %d" [expr {round($x1 / $scale)}] [expr {round($b / $scale)}] [expr {round($c / $scale)}] [expr {round($d2 / $scale)}]]
            }
            continue
        }
        lappend res $l
    }
    set fh [open $out w]
    puts -nonewline $fh [join $res \n]
    close $fh
}


set ring::cells [dt::entries guard_ring]

test rings-0 {the sweep holds guard rings} -body {
    expr {[llength $ring::cells] >= 3}
} -result 1

# stands in for signoff's lvs, which stops on a cell with no device
foreach e $ring::cells {
    lassign $e cell prim params
    set p [doric::check_params guard_ring $params $doric::guard_ring_spec::spec]
    dt::clear
    set built [catch {doric::guard_ring $cell $params} err]
    test rings-$cell-extract "$cell extracts to its one port net and no device" -body {
        if {$built} { error "doric::guard_ring failed: $err" }
        lassign [dt::subckt [dt::extract $cell [file join $doric::build ext]]] ports devices
        list $ports [llength $devices]
    } -result [list [list [dict get $p net]] 0]
    test rings-$cell-sides "$cell is whole on all four sides" -body {
        if {$built} { error "doric::guard_ring failed: $err" }
        ring::faults [file join $doric::build mag $cell.mag] $p
    } -result {}
}

# the check's own cases, on the sweep's first guard ring
lassign [lindex $ring::cells 0] ring::cell ring::prim ring::params
set ring::p [doric::check_params guard_ring $ring::params $doric::guard_ring_spec::spec]
dt::clear
doric::guard_ring $ring::cell $ring::params
set ring::mag [file join $doric::build mag $ring::cell.mag]
set ring::w [dict get $ring::p width]
set ring::h [dict get $ring::p height]
set ring::r [dict get $ring::p ring]
# 0.10 um cut, bottom middle
set ring::band [list [expr {$ring::w / 2 - 0.05}] [expr {-$ring::r - 0.01}] \
                     [expr {$ring::w / 2 + 0.05}] 0.001]

foreach {name layers want} {
    all        {psubdiff psubdiffcont locali viali metal1} {bottom side: diffusion}
    diffusion  {psubdiff psubdiffcont}                     {bottom side: diffusion}
    locali     {locali viali}                              {bottom side: locali}
    metal1     {metal1 viali}                              {bottom side: metal1}
} {
    test rings-cut-$name "a ring cut open in $name is caught" -body {
        set out [file join $doric::build cut_$name.mag]
        ring::cut $ring::mag $out $layers $ring::band
        set f [ring::faults $out $ring::p]
        expr {[lsearch -glob $f "$want*"] >= 0}
    } -result 1
}

test rings-missing {a missing .mag fails} -body {
    ring::faults [file join $doric::build no_such.mag] $ring::p
} -returnCodes error -match glob -result {no file*}

test rings-garbled {a garbled rect line fails} -body {
    set out [file join $doric::build garbled.mag]
    set fh [open $out w]
    puts $fh "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 x 5\n<< end >>"
    close $fh
    ring::faults $out $ring::p
} -returnCodes error -match glob -result {*unparsed line*}

test rings-not-magic {a file that is not a Magic cell fails} -body {
    set out [file join $doric::build text.mag]
    set fh [open $out w]
    puts $fh "hello"
    close $fh
    ring::faults $out $ring::p
} -returnCodes error -match glob -result {*not a Magic cell*}
