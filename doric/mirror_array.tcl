namespace eval doric::mirror_array_spec {
    variable spec {
        {device    enum {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt
                         nfet_g5v0d10v5 pfet_g5v0d10v5} -}
        {w         um   {0.42 20}      -}
        {l         um   {0.15 20}      -}
        {ratios    ints {1 16 2 10}    -}
        {unit      int  {1 4}          1}
        {pattern   enum {symmetric interleaved} symmetric}
        {dummies   int  {0 4}          1}
        {body      net  {}             -}
        {ring      um   {0.29 10}      0.34}
        {kit       word {}             sky130A}
    }
    # units of the whole array
    variable most 64
}

# units of each output as {role n}, role k for output Dk
proc doric::mirror_array_counts {p} {
    set out {}
    set k 0
    foreach r [dict get $p ratios] {
        incr k
        lappend out [list $k [expr {$r * [dict get $p unit]}]]
    }
    return $out
}

proc doric::mirror_array_rows {p} {
    set ends [lrepeat [dict get $p dummies] D]
    set counts [mirror_array_counts $p]
    if {[dict get $p pattern] eq "symmetric"} {
        set row [mos::sym_row [concat {*}$counts]]
    } else {
        set row [mos::turns $counts]
    }
    return [list [concat $ends $row $ends]]
}

proc doric::mirror_array_roles {p} {
    set out {}
    for {set k 1} {$k <= [llength [dict get $p ratios]]} {incr k} {
        lappend out $k [list d D$k g G]
    }
    return $out
}

proc doric::mirror_array_ports {p} {
    set ports {G S}
    for {set k 1} {$k <= [llength [dict get $p ratios]]} {incr k} { lappend ports D$k }
    if {[dict get $p body] ne "S"} { lappend ports [dict get $p body] }
    return $ports
}

# cross-key limits
proc doric::mirror_array_limits {prim p} {
    mos::l_check $prim $p
    set counts [mirror_array_counts $p]
    set total 0
    set odd 0
    foreach c $counts {
        incr total [lindex $c 1]
        if {[lindex $c 1] % 2} { incr odd }
    }
    set most $doric::mirror_array_spec::most
    if {$total > $most} {
        error "doric::$prim: keys ratios and unit give $total units; the array holds $most at most"
    }
    if {[dict get $p pattern] eq "symmetric" && $odd > 1} {
        error "doric::$prim: key ratios is {[dict get $p ratios]} with unit [dict get $p unit], which gives $odd odd unit counts; a symmetric row takes one at most (at its centre)"
    }
    set names {G}
    for {set k 1} {$k <= [llength [dict get $p ratios]]} {incr k} { lappend names D$k }
    mos::body_check $prim $p $names
    set plan [mos::plan $p [mirror_array_rows $p] [mirror_array_roles $p]]
    mos::lu_check $prim $p $plan
    return $plan
}

proc doric::mirror_array {name params} {
    set p [check_params mirror_array $params $mirror_array_spec::spec]
    check_kit mirror_array $p
    set plan [mirror_array_limits mirror_array $p]
    set rows [mirror_array_rows $p]
    set roles [mirror_array_roles $p]
    set ports [mirror_array_ports $p]
    lassign [mos::build mirror_array $name $p $plan $roles $ports] out rbox

    # spice view, output by output, then the dummies
    set body [dict get $p body]
    set lines {}
    set n [llength [dict get $p ratios]]
    for {set k 1} {$k <= $n + 1} {incr k} {
        set role [expr {$k > $n ? "D" : $k}]
        set j 0
        foreach unit [lindex $rows 0] {
            if {$unit ne $role} continue
            incr j
            if {$role eq "D"} {
                lappend lines [mos::line XD$j $body $body $body $body $p]
            } else {
                lappend lines [mos::line XM${k}_$j D$k G S $body $p]
            }
        }
    }
    set about "mirror of sky130_fd_pr__[dict get $p device], w [mos::um [dict get $p w]] um, l [mos::um [dict get $p l]] um a unit, ratios [join [dict get $p ratios] :] of [dict get $p unit] unit(s), [dict get $p pattern], [dict get $p dummies] dummy unit(s) at each end, body on $body"
    write_views $name $ports $lines $about
    return [mos::finish $out $rbox]
}
