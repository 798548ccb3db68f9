namespace eval doric::diff_pair_spec {
    variable spec {
        {device    enum {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt
                         nfet_g5v0d10v5 pfet_g5v0d10v5} -}
        {w         um   {0.42 20}      -}
        {l         um   {0.15 20}      -}
        {fingers   int  {1 16}         -}
        {fingers_b int  {1 16}         =fingers}
        {pattern   enum {ABBA cc2x2}   ABBA}
        {dummies   int  {0 4}          1}
        {body      net  {}             -}
        {ring      um   {0.29 10}      0.34}
        {kit       word {}             sky130A}
    }
}

# rows of the pattern, bottom first
proc doric::diff_pair_rows {p} {
    set a [dict get $p fingers]
    set b [dict get $p fingers_b]
    set ends [lrepeat [dict get $p dummies] D]
    if {[dict get $p pattern] eq "ABBA"} {
        return [list [concat $ends [mos::sym_row [list A $a B $b]] $ends]]
    }
    # cc2x2: the upper row is the lower turned half round the centre
    set row [mos::deal [list [list A [expr {$a / 2}]] [list B [expr {$b / 2}]]] [expr {($a + $b) / 2}]]
    return [list [concat $ends $row $ends] [concat $ends [lreverse $row] $ends]]
}

proc doric::diff_pair_roles {} {
    return {A {d D1 g G1} B {d D2 g G2}}
}

proc doric::diff_pair_ports {p} {
    set ports {D1 D2 G1 G2 S}
    if {[dict get $p body] ne "S"} { lappend ports [dict get $p body] }
    return $ports
}

# cross-key limits
proc doric::diff_pair_limits {prim p} {
    mos::l_check $prim $p
    set a [dict get $p fingers]
    set b [dict get $p fingers_b]
    if {[dict get $p pattern] eq "ABBA"} {
        if {$a % 2 && $b % 2} {
            error "doric::$prim: key pattern is ABBA, and fingers $a and fingers_b $b are both odd, so no row of them is mirror-symmetric"
        }
    } else {
        foreach key {fingers fingers_b} {
            if {[dict get $p $key] % 2} {
                error "doric::$prim: key $key is [dict get $p $key]; pattern cc2x2 puts half of each device in each row, so $key must be even"
            }
        }
    }
    mos::body_check $prim $p {D1 D2 G1 G2}
    set plan [mos::plan $p [diff_pair_rows $p] [diff_pair_roles]]
    mos::lu_check $prim $p $plan
    return $plan
}

proc doric::diff_pair {name params} {
    set p [check_params diff_pair $params $diff_pair_spec::spec]
    check_kit diff_pair $p
    set plan [diff_pair_limits diff_pair $p]
    set rows [diff_pair_rows $p]
    set roles [diff_pair_roles]
    set ports [diff_pair_ports $p]
    lassign [mos::build diff_pair $name $p $plan $roles $ports] out rbox

    # spice view, A then B then the dummies
    set body [dict get $p body]
    set lines {}
    foreach {role d g} {A D1 G1 B D2 G2 D - -} {
        set k 0
        foreach row $rows {
            foreach unit $row {
                if {$unit ne $role} continue
                incr k
                if {$role eq "D"} {
                    lappend lines [mos::line XD$k $body $body $body $body $p]
                } else {
                    lappend lines [mos::line X$role$k $d $g S $body $p]
                }
            }
        }
    }
    set a [dict get $p fingers]
    set b [dict get $p fingers_b]
    set about "$a:$b pair of sky130_fd_pr__[dict get $p device], w [mos::um [dict get $p w]] um, l [mos::um [dict get $p l]] um a finger, [dict get $p pattern], [dict get $p dummies] dummy unit(s) at each end of each row, body on $body"
    write_views $name $ports $lines $about
    return [mos::finish $out $rbox]
}
