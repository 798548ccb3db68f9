namespace eval lu {
    # LU.2 and LU.3, um
    variable limit 15.0
    # sample pitch, um: the farthest point is found to within half a
    # diagonal of it
    variable pitch 0.25
}

# point to rectangle, um
proc lu::to_rect {x y r} {
    lassign $r x0 y0 x1 y1
    set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
    set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# farthest diffusion from its nearest tap, um; -1 with no diffusion
proc lu::farthest {tiles diff tap} {
    variable pitch
    set taps {}
    foreach l $tap {
        if {[dict exists $tiles $l]} { lappend taps {*}[dict get $tiles $l] }
    }
    set worst -1.0
    foreach l $diff {
        if {![dict exists $tiles $l]} continue
        foreach t [dict get $tiles $l] {
            if {![llength $taps]} { error "diffusion ($l) but no tap ([join $tap {, }])" }
            lassign $t x0 y0 x1 y1
            set nx [expr {max(1, int(ceil(($x1 - $x0) / $pitch)))}]
            set ny [expr {max(1, int(ceil(($y1 - $y0) / $pitch)))}]
            for {set i 0} {$i <= $nx} {incr i} {
                set x [expr {$x0 + ($x1 - $x0) * $i / double($nx)}]
                for {set j 0} {$j <= $ny} {incr j} {
                    set y [expr {$y0 + ($y1 - $y0) * $j / double($ny)}]
                    set best 1e9
                    foreach r $taps {
                        set d [lu::to_rect $x $y $r]
                        if {$d < $best} { set best $d }
                    }
                    if {$best > $worst} { set worst $best }
                }
            }
        }
    }
    return $worst
}

# p+ to n-tap, n+ to p-tap
proc lu::check {file} {
    set tiles [dt::tiles $file]
    set p [lu::farthest $tiles {pdiff pdiffc pdiffres mvpdiff mvpdiffc} {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}]
    set n [lu::farthest $tiles {ndiff ndiffc ndiffres mvndiff mvndiffc} {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}]
    return [list $p $n]
}

proc lu::write {name body} {
    set f [file join $doric::build $name.mag]
    set fh [open $f w]
    puts $fh "magic\ntech sky130A\nmagscale 1 2\n$body\n<< end >>"
    close $fh
    return $f
}

# read each cell's own .mag: magic's deck checks LU.2 and LU.3 only under
# the chip's top-level marker, and signoff's drc does not report them on a
# cell. subcells, the kit's pnp cells among them, are not read
foreach e [dt::sweep] {
    set cell [lindex $e 0]
    test latchup-$cell "$cell: diffusion within $lu::limit um of its tap" -body {
        lassign [lu::check [file join build mag $cell.mag]] p n
        set out {}
        if {$p > $lu::limit} { lappend out [format "p+ diffusion %.2f um from an n-tap (LU.3)" $p] }
        if {$n > $lu::limit} { lappend out [format "n+ diffusion %.2f um from a p-tap (LU.2)" $n] }
        set out
    } -result {}
}

# the check's own cases, 200 units to the um (magscale 1 2)

# by hand: a 1 x 1 um p+ square at the origin and an n-tap 20 um to its
# right; the farthest point, the square's left edge, is 20 um away
test latchup-hand {a hand-worked distance: 20 um} -body {
    set f [lu::write hand "<< pdiff >>\nrect 0 0 200 200\n<< nsubdiff >>\nrect 4000 0 4200 200"]
    format %.2f [lindex [lu::check $f] 0]
} -result 20.00

# the square's left edge 15.05 um and 14.95 um from the tap
test latchup-past {15.05 um is past the limit} -body {
    set f [lu::write past "<< pdiff >>\nrect 0 0 200 200\n<< nsubdiff >>\nrect 3010 0 3210 200"]
    expr {[lindex [lu::check $f] 0] > $lu::limit}
} -result 1
test latchup-inside {14.95 um is inside the limit} -body {
    set f [lu::write inside "<< pdiff >>\nrect 0 0 200 200\n<< nsubdiff >>\nrect 2990 0 3190 200"]
    expr {[lindex [lu::check $f] 0] > $lu::limit}
} -result 0

# two taps, the nearer 5 um away, in both orders
test latchup-nearer-first {two taps, the nearer listed first} -body {
    set f [lu::write near1 "<< pdiff >>\nrect 0 0 200 200\n<< nsubdiff >>\nrect 1000 0 1200 200\nrect 6000 0 6200 200"]
    format %.2f [lindex [lu::check $f] 0]
} -result 5.00
test latchup-nearer-last {two taps, the nearer listed last} -body {
    set f [lu::write near2 "<< pdiff >>\nrect 0 0 200 200\n<< nsubdiff >>\nrect 6000 0 6200 200\nrect 1000 0 1200 200"]
    format %.2f [lindex [lu::check $f] 0]
} -result 5.00

# n+ against the p-tap 5 um away, not the n-tap beside it
test latchup-ndiff {n+ diffusion counts against a p-tap} -body {
    set f [lu::write ndiff "<< ndiff >>\nrect 0 0 200 200\n<< psubdiff >>\nrect 1000 0 1200 200\n<< nsubdiff >>\nrect 200 0 300 200"]
    format %.2f [lindex [lu::check $f] 1]
} -result 5.00

# the 5 V layers count alike
test latchup-mv {5 V p+ diffusion against a 5 V n-tap 5 um away} -body {
    set f [lu::write mv "<< mvpdiff >>\nrect 0 0 200 200\n<< mvnsubdiff >>\nrect 1000 0 1200 200"]
    format %.2f [lindex [lu::check $f] 0]
} -result 5.00

test latchup-no-tap {diffusion with no tap fails} -body {
    lu::check [lu::write notap "<< pdiff >>\nrect 0 0 200 200"]
} -returnCodes error -match glob -result {*no tap*}

test latchup-missing {a missing .mag fails} -body {
    lu::check [file join $doric::build no_such.mag]
} -returnCodes error -match glob -result {no file*}

test latchup-garbled {a garbled rect line fails} -body {
    lu::check [lu::write garbled "<< pdiff >>\nrect 0 0 200"]
} -returnCodes error -match glob -result {*unparsed line*}
