namespace eval pt {}

# base: the first sweep entry
proc pt::base {prim} {
    set e [lindex [dt::entries $prim] 0]
    if {$e eq ""} {
        error "the sweep has no entry of $prim to start from"
    }
    return [lindex $e 2]
}

# partner keys where a limit ties two keys
#   guard_ring height 0.27: m1.7 wants 0.14 um2 of metal1 hole, so
#   width >= 0.14 / 0.27 = 0.5185, 0.52 um on the grid
#   res_array w 10: only res_generic_pd takes a w (a poly device's width
#   is in its name), with l 2.10 um at least and the 0.48 um n-tap ring
#   of nwell.1
#   diff_pair fingers_b 1: the first entry has fingers 1, and ABBA takes
#   no pair of odd counts, so fingers 2
#   mim_array: caps must add up to rows x columns, and l 2 um holds the
#   track of one capacitor only (two need 3.33 um)
variable pt::partner {
    guard_ring {height,lo {width 0.52}}
    res_array  {w,hi {device res_generic_pd l 2.10 ring 0.48}}
    diff_pair  {fingers_b,lo {fingers 2}}
    mim_array  {l,lo {caps 2} rows,hi {caps {8 8}} columns,lo {caps 1} columns,hi {caps {4 4}}}
}

proc pt::at_limit {prim base key case v} {
    set p [dict merge $base [list $key $v]]
    if {[dict exists $pt::partner $prim $key,$case]} {
        set p [dict merge $p [dict get $pt::partner $prim $key,$case]]
    }
    return $p
}

# past a limit, on the 5 nm grid
proc pt::um {x} { return [format %.3f $x] }

# refused values as {case value}
proc pt::bad_values {type range} {
    switch -- $type {
        enum {
            set nums 1
            foreach v $range {
                if {![string is integer -strict $v]} { set nums 0 }
            }
            if {$nums} {
                # a number beside the list on each side, not a word: the
                # check must compare values and not only kinds
                set lo [tcl::mathfunc::min {*}$range]
                set hi [tcl::mathfunc::max {*}$range]
                return [list below [expr {$lo - 1}] above [expr {$hi + 1}]]
            }
            return {unlisted unlisted}
        }
        int {
            lassign $range lo hi
            # 0$lo and 0x$lo read as whole numbers in tcl, octal and hex
            return [list below [expr {$lo - 1}] above [expr {$hi + 1}] \
                         word many fraction [expr {$lo + 0.5}] nan nan \
                         leading_zero 0$lo hex 0x$lo]
        }
        um {
            lassign $range lo hi
            # lo + 0.0025 lies inside the range, on the 2.5 nm grid only
            return [list below [pt::um [expr {$lo - 0.005}]] \
                         above [pt::um [expr {$hi + 0.005}]] \
                         offgrid [format %.4f [expr {$lo + 0.0025}]] \
                         word wide nan nan]
        }
        ints {
            lassign $range lo hi least most
            set out [list below [list [expr {$lo - 1}] $lo] above [list $lo [expr {$hi + 1}]] \
                         long [lrepeat [expr {$most + 1}] $lo] \
                         word [list $lo many] fraction [list $lo [expr {$lo + 0.5}]] \
                         leading_zero [list $lo 0$lo] hex [list $lo 0x$lo] \
                         garbled "$lo \{"]
            # a list that may be empty (mim_array's tracks) has no short case
            if {$least > 0} {
                lappend out short [lrepeat [expr {$least - 1}] $lo] empty {}
            }
            return $out
        }
        net  { return {slash A/B digit 1net} }
        word { return {space {two words}} }
    }
    error "no bad values for spec type $type"
}

# cases from each spec list: a key added to a spec needs no line here
foreach prim [dt::specced] {
    set spec [set doric::${prim}_spec::spec]

    test params-$prim-base "$prim: the first sweep entry, the base of every case, is accepted" \
        -body "dt::accepted $prim base_cell \[pt::base $prim\]" -result ok

    # with no sweep entry only the base case runs, and it fails
    if {[catch {pt::base $prim} base]} continue

    test params-$prim-unknown "$prim: an unknown key is refused, named" \
        -body [list dt::refused $prim [dict merge $base {colour red}] colour] \
        -result ok

    test params-$prim-nokit "$prim: kit nokit is refused, named" \
        -body [list dt::refused $prim [dict merge $base {kit nokit}] kit] \
        -result ok

    # odd-length list and no list
    set odd [concat $base [list [lindex $spec 0 0]]]
    test params-$prim-odd-list "$prim: an odd-length params list is refused as no dict" \
        -body [list dt::refused $prim $odd dict] -result ok
    test params-$prim-no-list "$prim: params that are no Tcl list are refused as no dict" \
        -body [list dt::refused $prim "[lindex $spec 0 0] \{open" dict] -result ok

    foreach item $spec {
        lassign $item key type range default
        if {$default eq "-"} {
            test params-$prim-missing-$key "$prim: required key $key missing is refused, named" \
                -body [list dt::refused $prim [dict remove $base $key] $key] -result ok
        }
        foreach {case v} [pt::bad_values $type $range] {
            test params-$prim-$key-$case "$prim: $key $v ($case) is refused, named" \
                -body [list dt::refused $prim [dict merge $base [list $key $v]] $key] \
                -result ok
        }
        # int and um keys at lo and hi. each draws in about a second or
        # less: a scratch magic 8.3 run drew a guard ring 2000 x 2000 um
        # inside with a 10 um ring in 0.7 s, and a 1:4 pnp array with a
        # 10 um ring in 0.05 s
        if {$type in {int um}} {
            lassign $range lo hi
            foreach {case v} [list lo $lo hi $hi] {
                test params-$prim-$key-at-$case "$prim: $key $v (at $case) is accepted" \
                    -body [list dt::accepted $prim at_limit [pt::at_limit $prim $base $key $case $v]] \
                    -result ok
            }
        }
    }
}

# guard ring tied limits
# doric::guard_ring_limits: metal1 hole at least 0.14 um2 (m1.7); ntap
# ring >= 0.84 - 2 * 0.18 = 0.48 um (nwell.1, difftap.10 each side); well
# ring hole width and height >= 1.27 + 2 * 0.18 = 1.63 um (nwell.2a); a
# ptap ring has no well

test params-gr-hole-under "guard ring: 0.27 x 0.515 um inside, under m1.7's 0.14 um2 of metal1 hole, is refused, named" \
    -body {dt::refused guard_ring {kind ptap width 0.27 height 0.515 ring 0.29 net VSS} height} -result ok
test params-gr-hole-at "guard ring: 0.27 x 0.52 um inside, the least on the grid for m1.7, is accepted" \
    -body {dt::accepted guard_ring hole_at {kind ptap width 0.27 height 0.52 ring 0.29 net VSS}} -result ok

set ntap {kind ntap width 4.00 height 3.00 ring 0.48 net VDD}

test params-gr-ntap-ring-under "guard ring: ntap ring 0.475 um, under 0.48 um (nwell.1), is refused, named" \
    -body {dt::refused guard_ring [dict merge $ntap {ring 0.475}] ring} -result ok
test params-gr-ntap-ring-at "guard ring: ntap ring 0.48 um, at the nwell.1 limit, is accepted" \
    -body {dt::accepted guard_ring ntap_ring_at [dict merge $ntap {ring 0.48}]} -result ok
test params-gr-ntap-width-under "guard ring: ntap well ring inner width 1.625 um, under 1.63 um (nwell.2a), is refused, named" \
    -body {dt::refused guard_ring [dict merge $ntap {width 1.625}] width} -result ok
test params-gr-ntap-height-under "guard ring: ntap well ring inner height 1.625 um, under 1.63 um (nwell.2a), is refused, named" \
    -body {dt::refused guard_ring [dict merge $ntap {height 1.625}] height} -result ok
test params-gr-ntap-hole-at "guard ring: ntap well ring 1.63 x 1.63 um inside, at the nwell.2a limit, is accepted" \
    -body {dt::accepted guard_ring ntap_hole_at [dict merge $ntap {width 1.63 height 1.63}]} -result ok
test params-gr-ntap-fill-small "guard ring: ntap with well fill has no well hole, so 0.27 x 0.52 um inside (under 1.63 um) is accepted" \
    -body {dt::accepted guard_ring ntap_fill [dict merge $ntap {width 0.27 height 0.52 well fill}]} -result ok
test params-gr-ptap-well-fill "guard ring: ptap with well fill is refused, named" \
    -body {dt::refused guard_ring {kind ptap width 1.00 height 1.00 ring 0.29 net VSS well fill} well} -result ok
test params-gr-ptap-well-ring "guard ring: ptap with well ring, said outright, is accepted" \
    -body {dt::accepted guard_ring ptap_well_ring {kind ptap width 1.00 height 1.00 ring 0.29 net VSS well ring}} -result ok

# a failed call leaves no view

test params-bad-after-good "a refused call after a good one leaves the good cell's four views and nothing else" -body {
    set ok [dt::accepted guard_ring good_ring {kind ptap width 1.00 height 1.00 ring 0.29 net VSS}]
    if {$ok ne "ok"} { return "the good call: $ok" }
    set rc [catch {doric::guard_ring bad_ring {kind ptap width 1.00 height 1.00 ring 0.29 net VSS colour red}}]
    set b [file normalize $doric::build]
    set want [lsort [list $b/gds/good_ring.gds $b/lef/good_ring.lef $b/mag/good_ring.mag $b/spice/good_ring.spice]]
    list $rc [expr {[lmap f [dt::files] {file normalize $f}] eq $want}]
} -result {1 1}

# a folder where the lef must go fails write_views after the gds and
# spice views are written
test params-half-written "a write that fails part way leaves none of the cell's views" -body {
    dt::clear
    file mkdir [file join $doric::build lef half_ring.lef]
    set rc [catch {doric::guard_ring half_ring {kind ptap width 1.00 height 1.00 ring 0.29 net VSS}} msg]
    list $rc [dt::files]
} -result {1 {}}

# sweeps/build.tcl in magic batch
# magic exits 0 after a tcl error, so build.tcl must exit 1 for make to stop

# exit code with DORIC_CELL set to CELL, - for unset
proc pt::build_exit {cell} {
    if {![info exists ::env(DORIC_MAGIC)]} {
        return "DORIC_MAGIC is not set"
    }
    set had [info exists ::env(DORIC_CELL)]
    if {$had} { set old $::env(DORIC_CELL) }
    if {$cell eq "-"} {
        unset -nocomplain ::env(DORIC_CELL)
    } else {
        set ::env(DORIC_CELL) $cell
    }
    set rc [catch {exec {*}$::env(DORIC_MAGIC) sweeps/build.tcl </dev/null 2>@1} out opts]
    if {$had} { set ::env(DORIC_CELL) $old } else { unset -nocomplain ::env(DORIC_CELL) }
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    return "Magic did not run: $out"
}

# views of CELL in build/
proc pt::views_of {cell} {
    set out {}
    foreach d {mag gds spice lef} {
        lappend out {*}[glob -nocomplain -directory [file join build $d] $cell.*]
    }
    return $out
}

test params-build-unknown-cell "build.tcl with DORIC_CELL not in the sweep exits 1 and writes no view" -body {
    list [pt::build_exit nocell] [pt::views_of nocell]
} -result {1 {}}
test params-build-no-cell "build.tcl with DORIC_CELL unset exits 1" -body {
    pt::build_exit -
} -result 1
test params-build-empty-cell "build.tcl with DORIC_CELL empty exits 1" -body {
    pt::build_exit ""
} -result 1

cleanupTests
