namespace eval ses {}

# magic drc count
proc ses::drc {name} {
    magic::load $name
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set n 0
    foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
    return $n
}

# build each in turn, views and drc checked between
proc ses::build_all {prim list} {
    dt::clear
    set out {}
    foreach {cell params} $list {
        if {[catch {doric::$prim $cell $params} err]} {
            lappend out "$cell refused: $err"
            continue
        }
        foreach {dir ext} {mag mag gds gds spice spice lef lef} {
            set f [file join $doric::build $dir $cell.$ext]
            if {![file isfile $f] || [file size $f] == 0} { lappend out "$cell: no $dir view" }
        }
        set n [ses::drc $cell]
        if {$n} { lappend out "$cell: $n DRC errors" }
    }
    return $out
}

# first sweep entry twice, then one key changed
foreach {prim key value} {
    guard_ring width 1.00
    pnp_array  ratio 4
    res_array  l     12.00
} {
    set base [lindex [dt::entries $prim] 0 2]
    set other [dict replace $base $key $value]
    test session-$prim "$prim: built twice and once more in one run, DRC between" -body {
        ses::build_all $prim [list ${prim}_a $base ${prim}_b $base ${prim}_c $other]
    } -result {}
}

# a second res_generic_pd build after a drc run once stopped with a wrong
# outline: the kit's generator handed back the unit cell it drew before
test session-res_generic_pd "res_generic_pd: built twice in one run, DRC between" -body {
    set e {}
    foreach x [dt::entries res_array] {
        if {[dict get [lindex $x 2] device] eq "res_generic_pd"} { set e $x; break }
    }
    if {$e eq ""} { error "the sweep holds no res_generic_pd array" }
    set params [dict replace [lindex $e 2] units 2 l 10.00]
    ses::build_all res_array [list pd_a $params pd_b $params]
} -result {}
