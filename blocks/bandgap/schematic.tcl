#!/usr/bin/env tclsh
# the bandgap's schematic from blocks/bandgap/sizes.tcl: tclsh schematic.tcl [SIZES] > bandgap.spice

namespace eval schematic {
    variable out {}
    variable kit sky130_fd_pr__
}

proc schematic::line {text} {
    variable out
    append out $text\n
}

proc schematic::need {sizes keys} {
    foreach key $keys {
        if {![dict exists $sizes $key]} { error "sizes.tcl gives no $key" }
    }
}

# the keys of one nested dict of sizes.tcl, each present
proc schematic::fields {sizes path keys} {
    foreach key $keys {
        if {![dict exists $sizes {*}$path $key]} { error "sizes.tcl's [join $path { }] gives no $key" }
    }
    return [dict get $sizes {*}$path]
}

proc schematic::whole {name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$name is $value, not a whole number of at least $least"
    }
    return $value
}

# fingers in parallel, one kit device a line
proc schematic::fingers {name d g s b fet w l count} {
    variable kit
    schematic::whole "the finger count of $name" $count
    for {set k 1} {$k <= $count} {incr k} {
        schematic::line "X${name}_$k $d $g $s $b $kit$fet w=$w l=$l"
    }
}

# devices in series under one gate, from d to s
proc schematic::stack {name d g s b fet w l count} {
    variable kit
    schematic::whole "the series count of $name" $count
    set a $d
    for {set k 1} {$k <= $count} {incr k} {
        set z [expr {$k == $count ? $s : "${name}_$k"}]
        schematic::line "X${name}_$k $a $g $z $b $kit$fet w=$w l=$l"
        set a $z
    }
}

# fingers of the pmos mirror unit, each a series stack
proc schematic::mirror {sizes name d g count} {
    set unit [schematic::fields $sizes mirror {fet w l series}]
    schematic::whole "the finger count of $name" $count
    for {set k 1} {$k <= $count} {incr k} {
        schematic::stack ${name}_$k $d $g VDD VDD [dict get $unit fet] [dict get $unit w] [dict get $unit l] [dict get $unit series]
    }
}

# a mirror leg from VBIAS into an nmos diode, and the tail that copies it
proc schematic::tail {sizes prefix share tail} {
    set unit [schematic::fields $sizes tail {fet w l}]
    dict with unit {}
    schematic::mirror $sizes ${prefix}leg NB VBIAS $share
    schematic::fingers ${prefix}nb NB NB VSS VSS $fet $w $l $share
    schematic::fingers ${prefix}tail $tail NB VSS VSS $fet $w $l $share
}

# nmos-input pair under a load of the mirror unit at the core's current
# density, its tail a copy of a VBIAS leg; OUT follows INP against INN
proc schematic::ota {sizes branch pair inp inn out} {
    set share [schematic::whole "mirror_fingers $branch" [dict get $sizes mirror_fingers $branch]]
    if {$share % 2} { error "mirror_fingers $branch is $share: its load takes half on each side" }
    set devices [schematic::fields $sizes $pair {fet w l fingers}]
    schematic::tail $sizes "" $share TAIL
    dict with devices {
        schematic::fingers ina DA $inp TAIL VSS $fet $w $l $fingers
        schematic::fingers inb $out $inn TAIL VSS $fet $w $l $fingers
    }
    schematic::mirror $sizes loada DA DA [expr {$share / 2}]
    schematic::mirror $sizes loadb $out DA [expr {$share / 2}]
}

# self-biased: the tail copies a leg of its own output
proc schematic::amp {sizes} {
    schematic::line ".subckt bgr_amp INP INN VBIAS VDD VSS"
    schematic::ota $sizes amp amp INP INN VBIAS
    schematic::line ".ends bgr_amp"
}

proc schematic::startup {sizes} {
    variable kit
    schematic::fields $sizes {startup pullup} {fet w l count}
    schematic::fields $sizes {startup sense} {fet w l}
    schematic::fields $sizes {startup switch} {fet w l}
    set s [dict get $sizes startup]
    schematic::line ".subckt bgr_startup VBIAS SENSE VDD VSS"

    # pull-ups in series, gates on VSS, always on: tens of nanoamps, which
    # SENSE, on R3's top node, sinks once the core runs. the sense device
    # is long, so that R3's top at the zero-current state, a few tenths of
    # a volt held by leakage, leaves it far below the pull-ups' current
    dict with s pullup {
        set a VDD
        for {set k 1} {$k <= [schematic::whole "the pull-up count" $count]} {incr k} {
            set z [expr {$k == $count ? "S" : "PU$k"}]
            schematic::line "Xpullup_$k $z VSS $a $a $kit$fet w=$w l=$l"
            set a $z
        }
    }
    dict with s sense { schematic::fingers sense S SENSE VSS VSS $fet $w $l 1 }
    dict with s switch { schematic::fingers switch VBIAS S VSS VSS $fet $w $l 1 }
    schematic::line ".ends bgr_startup"
}

proc schematic::core {sizes taps} {
    variable kit
    dict with sizes {}
    set top TAP$r3_units
    schematic::line ".subckt bgr_core VBIAS [join $taps { }] VDD VSS"

    # q1 under R3, q2 of n units under R1
    schematic::line "Xq1 VSS VSS X ${kit}pnp_05v5_$pnp_device"
    for {set k 1} {$k <= [schematic::whole n $n 2]} {incr k} {
        schematic::line "Xq2_$k VSS VSS Y ${kit}pnp_05v5_$pnp_device"
    }
    set a PTOP
    for {set k 1} {$k <= [schematic::whole r1_units $r1_units]} {incr k} {
        set z [expr {$k == $r1_units ? "Y" : "R1_$k"}]
        schematic::line "Xr1_$k $a $z VSS $kit$r1_device l=$r1_l"
        set a $z
    }

    # r3 from q1's emitter up; its n-well on the top node, so that no junction couples VDD into the string
    set a X
    for {set k 1} {$k <= [schematic::whole r3_units $r3_units]} {incr k} {
        set z [expr {"TAP$k" in $taps ? "TAP$k" : "R3_$k"}]
        schematic::line "Xr3_$k $a $z $top $kit$r3_device w=$r3_w l=$r3_l"
        set a $z
    }
    for {set k 1} {$k <= [schematic::whole r3_dummies $r3_dummies 0]} {incr k} {
        schematic::line "Xr3_dummy_x$k X X $top $kit$r3_device w=$r3_w l=$r3_l"
        schematic::line "Xr3_dummy_top$k $top $top $top $kit$r3_device w=$r3_w l=$r3_l"
    }

    # q2's drain held near R3's top, so that both branches see one VSD as VDD moves
    schematic::fields $sizes drain_resistor {device l units}
    dict with drain_resistor {
        set a Q2DRAIN
        for {set k 1} {$k <= [schematic::whole "drain_resistor units" $units]} {incr k} {
            set z [expr {$k == $units ? "PTOP" : "RD_$k"}]
            schematic::line "Xrd_$k $a $z VSS $kit$device l=$l"
            set a $z
        }
    }

    # mirror branches, the amplifier and the start-up
    schematic::mirror $sizes q1 $top VBIAS [dict get $mirror_fingers q1]
    schematic::mirror $sizes q2 Q2DRAIN VBIAS [dict get $mirror_fingers q2]
    schematic::line "Xamp PTOP X VBIAS VDD VSS bgr_amp"
    schematic::line "Xstartup VBIAS $top VDD VSS bgr_startup"
    schematic::line ".ends bgr_core"
}

# 16:1 tree of transmission gates; a low bit passes the lower tap
proc schematic::trim {sizes taps} {
    variable kit
    set switch [schematic::fields $sizes trim_switch {w l}]
    dict with switch {}
    set bits 4
    if {[llength $taps] != 1 << $bits} { error "[llength $taps] taps for the four code bits T3..T0, not 16" }
    set code {T0 T1 T2 T3}
    schematic::line ".subckt bgr_trim [join $taps { }] OUT $code VDD VSS"
    for {set b 0} {$b < $bits} {incr b} {
        schematic::line "Xinv${b}_p T${b}_B T$b VDD VDD ${kit}pfet_01v8 w=$w l=$l"
        schematic::line "Xinv${b}_n T${b}_B T$b VSS VSS ${kit}nfet_01v8 w=$w l=$l"
    }
    set level $taps
    for {set b 0} {$b < $bits} {incr b} {
        set next {}
        for {set i 0} {$i < [llength $level]} {incr i 2} {
            lassign [lrange $level $i [expr {$i + 1}]] low high
            set o [expr {$b == $bits - 1 ? "OUT" : "M${b}_[expr {$i / 2}]"}]
            schematic::line "Xs${b}_${i}_ln $low T${b}_B $o VSS ${kit}nfet_01v8 w=$w l=$l"
            schematic::line "Xs${b}_${i}_lp $low T$b $o VDD ${kit}pfet_01v8 w=$w l=$l"
            schematic::line "Xs${b}_${i}_hn $high T$b $o VSS ${kit}nfet_01v8 w=$w l=$l"
            schematic::line "Xs${b}_${i}_hp $high T${b}_B $o VDD ${kit}pfet_01v8 w=$w l=$l"
            lappend next $o
        }
        set level $next
    }
    schematic::line ".ends bgr_trim"
    return $code
}

# fig. 5b: the buffer holds the upper device's drain at its gate
proc schematic::divider {sizes} {
    schematic::fields $sizes divider {fet w_upper w_lower l series}
    schematic::line ".subckt bgr_divider VCTAT VCTAT_HALF VBIAS VDD VSS"
    schematic::ota $sizes buffer buffer VCTAT DRAIN DRAIN

    # the upper device's body on its source, in an isolated p-well
    dict with sizes divider {
        schematic::stack upper DRAIN VCTAT VCTAT_HALF VCTAT_HALF $fet $w_upper $l $series
        schematic::stack lower VCTAT_HALF VCTAT_HALF VSS VSS $fet $w_lower $l $series
    }
    schematic::line ".ends bgr_divider"
}

# fig. 3: the pair in its own n-well on its common source; OUT = IN + eta VT ln(f2 / f1)
proc schematic::ptat {sizes k f1 f2} {
    schematic::fields $sizes ptat_load {fet w l fingers}
    dict with sizes {}
    schematic::line ".subckt bgr_ptat$k IN OUT VBIAS VDD VSS"
    schematic::mirror $sizes tail CS VBIAS [dict get $mirror_fingers ptat$k]
    schematic::fingers small D1 IN CS CS $ptat_fet $ptat_w $ptat_l $f1
    schematic::fingers large OUT OUT CS CS $ptat_fet $ptat_w $ptat_l $f2
    dict with ptat_load {
        schematic::fingers loada D1 D1 VSS VSS $fet $w $l $fingers
        schematic::fingers loadb OUT D1 VSS VSS $fet $w $l $fingers
    }
    schematic::line ".ends bgr_ptat$k"
}

proc schematic::generate {sizes} {
    variable out
    variable kit
    set out {}
    schematic::need $sizes {pnp_device n r1_device r1_l r1_units r3_device r3_w r3_l r3_units r3_dummies
        trim_taps trim_default ptat_fet ptat_w ptat_l ptat_fingers mirror mirror_fingers tail amp buffer
        divider ptat_load startup trim_switch vref_cap_pf drain_resistor}
    dict with sizes {}
    if {[llength $ptat_fingers] != 3} { error "ptat_fingers gives [llength $ptat_fingers] stages, not 3" }
    foreach t $trim_taps {
        if {![string is integer -strict $t] || $t < 1 || $t > $r3_units} { error "trim tap $t lies outside R3's $r3_units units" }
    }
    if {[lsort -integer -unique $trim_taps] ne $trim_taps} { error "trim_taps {$trim_taps} do not rise" }
    if {[lindex $trim_taps end] != $r3_units} { error "the last trim tap is not R3's top ($r3_units units)" }
    if {![string is integer -strict $trim_default] || $trim_default < 0 || $trim_default >= [llength $trim_taps]} {
        error "trim_default $trim_default is no code of the [llength $trim_taps] taps"
    }
    set taps [lmap t $trim_taps {string cat TAP $t}]

    schematic::line "* bandgap: written by blocks/bandgap/schematic.tcl (make bandgap) from blocks/bandgap/sizes.tcl"
    schematic::amp $sizes
    schematic::line ""
    schematic::startup $sizes
    schematic::line ""
    schematic::core $sizes $taps
    schematic::line ""
    set code [schematic::trim $sizes $taps]
    schematic::line ""
    schematic::divider $sizes
    foreach pair $ptat_fingers k {1 2 3} {
        schematic::line ""
        lassign $pair f1 f2
        if {[schematic::whole "the small side of stage $k" $f1] >= [schematic::whole "the large side of stage $k" $f2]} {
            error "stage $k is $f1:$f2; its large side must have more fingers"
        }
        schematic::ptat $sizes $k $f1 $f2
    }
    schematic::line ""

    schematic::line ".subckt bandgap VDD VSS VREF $code"
    schematic::line "Xcore VBIAS [join $taps { }] VDD VSS bgr_core"
    schematic::line "Xtrim [join $taps { }] VCTAT $code VDD VSS bgr_trim"
    schematic::line "Xdivider VCTAT VCTAT_HALF VBIAS VDD VSS bgr_divider"
    schematic::line "Xptat1 VCTAT_HALF VPTAT1 VBIAS VDD VSS bgr_ptat1"
    schematic::line "Xptat2 VPTAT1 VPTAT2 VBIAS VDD VSS bgr_ptat2"
    schematic::line "Xptat3 VPTAT2 VREF VBIAS VDD VSS bgr_ptat3"
    if {$vref_cap_pf > 0} {
        # a square of cap_mim_m3_1 at about 2 fF/um2
        set side [format %.2f [expr {sqrt($vref_cap_pf * 1e3 / 2.0)}]]
        schematic::line "Xcref VREF VSS ${kit}cap_mim_m3_1 w=$side l=$side"
    }
    schematic::line ".ends bandgap"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set file [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] sizes.tcl]}]
    if {[catch {
        set sizes {}
        source $file
        puts -nonewline [schematic::generate $sizes]
    } msg]} {
        puts stderr "schematic.tcl: $msg"
        exit 1
    }
}
