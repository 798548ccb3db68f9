#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $size::root blocks bandgap schematic.tcl]
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

# plan
namespace eval size {
    variable device W3p40L3p40
    variable n 8
    variable current 150e-9
    variable r1_device res_high_po_0p35
    variable r1_units 8
    variable r3_widths {0.42 0.70 1.00}
    variable l_probe 50
    variable l_short 20
    variable ptat {fet pfet_01v8_lvt w 4 l 16 f1 4 f2 14 gate 0.45 share 0.25}
    variable codes 16
    variable max_units 256
    variable margin 30.0
    # mirror outputs in units of I; the amplifier's and the buffer's legs
    # feed nmos tails that copy them
    variable branches {q1 1 q2 1 amp 0.5 buffer 0.5 ptat1 0.5 ptat2 0.5 ptat3 0.5}
    variable tailed {amp buffer}
    variable fingers_per_current 16
    variable cells {
        mirror      {fet pfet_01v8_lvt w 4 l 20 series 1}
        tail        {fet nfet_01v8 w 2 l 8}
        amp         {fet nfet_01v8_lvt w 8 l 8 fingers 8}
        buffer      {fet nfet_01v8_lvt w 2 l 2 fingers 2}
        divider     {fet nfet_01v8 w_upper 2 w_lower 2 l 20 series 4}
        ptat_load   {fet nfet_01v8 w 1 l 16 fingers 4}
        startup     {pullup {fet pfet_01v8 w 0.42 l 20 count 8} sense {fet nfet_01v8 w 0.42 l 10} switch {fet nfet_01v8 w 0.42 l 4}}
        trim_switch {w 0.42 l 0.15}
        vref_cap_pf 0
    }
    # q2's drain resistor matches R3's whole string at the temperature match, in C
    variable drain {device res_high_po_0p35 units 16 match 85}
    variable corrections 3
    variable vref_limits [file join $root signoff bandgap.limits.toml]
    variable vref_guard 0.030
    variable corners {
        tt            {process tt res nom overrides {}}
        ss            {process ss res high overrides {}}
        ff            {process ff res low overrides {}}
        r1low_r3high  {process tt res nom overrides {sw_sky130_fd_pr__res_high_po_rs low sw_rdp high}}
        r1high_r3low  {process tt res nom overrides {sw_sky130_fd_pr__res_high_po_rs high sw_rdp low}}
    }
    variable report {}
}

proc size::say {line} {
    variable report
    puts $line
    append report $line\n
}

proc size::template {name} {
    variable root
    return [size::slurp [file join $root sizing $name.sp]]
}

proc size::corner_header {corner} {
    variable corners
    dict with corners $corner {}
    return [size::header $process $res $overrides]
}

# the N that the PNP primitive draws
proc size::drawable_ratios {} {
    variable root
    set text [size::slurp [file join $root doric pnp_array.tcl]]
    if {![regexp {\{ratio\s+enum\s+\{([0-9 ]+)\}} $text -> list]} {
        error "doric/pnp_array.tcl: no ratio list in its parameter table"
    }
    return $list
}

# the most fingers a side that diff_pair draws
proc size::drawable_fingers {} {
    variable root
    set text [size::slurp [file join $root doric diff_pair.tcl]]
    if {![regexp {\{fingers_b\s+int\s+\{1\s+([0-9]+)\}} $text -> most]} {
        error "doric/diff_pair.tcl: no fingers_b range in its parameter table"
    }
    return $most
}

# rs = 0 lines and probes of the R3 units of a deck
proc size::pd_lines {deck expected} {
    set units [pdrs0::units $deck ""]
    pdrs0::check $units $expected
    return [list $units [pdrs0::lines $units] [pdrs0::probe $units]]
}

proc size::pd_judge {name output units} {
    set worst [pdrs0::junction_max $output $units]
    size::say [format "%s: largest R3 junction current %.3g A over [llength $units] units" $name $worst]
    pdrs0::judge $worst
    return $worst
}

# step 1: resistor units over temperature
proc size::width_tag {w} { return [string map {. p} [format %.2f $w]] }

proc size::step1 {} {
    variable l_probe
    variable l_short
    variable r3_widths
    variable temps
    variable t0
    set units {}
    set names {}
    set cases [list r_high [list sky130_fd_pr__res_high_po_0p35 0 "l=$l_probe"] \
        r_high_short [list sky130_fd_pr__res_high_po_0p35 0 "l=$l_short"] \
        r_xhigh [list sky130_fd_pr__res_xhigh_po_0p35 0 "l=$l_probe"]]
    foreach w $r3_widths {
        set tag [size::width_tag $w]
        lappend cases r_pd_$tag [list sky130_fd_pr__res_generic_pd nw "w=$w l=$l_probe"] \
            r_pd_${tag}_short [list sky130_fd_pr__res_generic_pd nw "w=$w l=$l_short"]
    }
    set body {}
    foreach {name c} $cases {
        lassign $c device well params
        lappend units "V$name $name 0 0.1" "X$name $name 0 $well $device $params"
        append body "  let $name = 0.1 / -i(v$name)\n"
        lappend names $name
    }
    append body "  print [join $names { }]"
    set fields [dict create header [size::corner_header tt] units [join $units \n]]
    set draft [size::fill [size::template res_tc] [dict merge $fields {rs0 {} loop {}}]]
    lassign [size::pd_lines $draft [expr {2 * [llength $r3_widths]}]] pd rs0 probe
    set deck [size::fill [size::template res_tc] [dict merge $fields [dict create rs0 $rs0 loop [size::temp_loop "$body\n$probe"]]]]
    set out [size::ngspice res_tc $deck]
    size::pd_judge res_tc $out $pd
    set table [size::table $out $names $temps]

    set fits {}
    set kinds [list res_high_po r_high res_xhigh_po r_xhigh]
    foreach w $r3_widths { lappend kinds res_generic_pd r_pd_[size::width_tag $w] }
    foreach {kind column} $kinds {
        set fit [size::tc_fit $temps [size::column $table $column]]
        set k_card [size::card_k $kind]
        dict set fit card $k_card
        dict set fits $column $fit
        size::say [format "step 1: %-14s %-14s R(27 C) %.2f kOhm, fitted %+.4e /K (residual %.0f ppm), card %+.4e /K, %+.1f %%" \
            $kind $column [expr {[dict get $fit r0] / 1e3}] [dict get $fit k] [expr {[dict get $fit residual] * 1e6}] $k_card \
            [expr {100 * ([dict get $fit k] - $k_card) / abs($k_card)}]]
    }

    # resistance against length at 27 C
    set row [dict get $table [expr {double($t0)}]]
    foreach {column} [concat r_high [lmap w $r3_widths {string cat r_pd_ [size::width_tag $w]}]] {
        set per_um [expr {([dict get $row $column] - [dict get $row ${column}_short]) / ($l_probe - $l_short)}]
        set fixed [expr {[dict get $row $column] - $per_um * $l_probe}]
        dict set fits $column per_um $per_um
        dict set fits $column fixed $fixed
        size::say [format "step 1: %-14s R(l) = %.1f Ohm + %.3f Ohm/um x l at 27 C" $column $fixed $per_um]
    }

    # the stop
    foreach {kind column} $kinds {
        if {$kind eq "res_xhigh_po"} continue
        size::card_check $kind [dict get $fits $column k] [dict get $fits $column card]
    }
    if {![catch {size::card_check res_xhigh_po [dict get $fits r_xhigh k] [dict get $fits r_xhigh card]} msg]} {
        error "res_xhigh_po now follows its card: the choice of R1's kind needs a new look"
    }
    size::say "step 1: res_xhigh_po is not used for R1: $msg"
    return $fits
}

# step 2: Q1 and the N-unit Q2 of each drawable N
proc size::step2 {} {
    variable device
    variable current
    variable temps
    variable t0
    variable kelvin
    variable kq
    set q2 {}
    set names {veb1}
    foreach n [size::drawable_ratios] {
        lappend q2 "B$n  0 e$n I = $current * (temper + 273.15) / [expr {$t0 + $kelvin}]" \
            "Xq$n 0 0 e$n sky130_fd_pr__pnp_05v5_$device m=$n"
        lappend names veb$n
    }
    set body "  let veb1 = v(e1)\n"
    foreach n [size::drawable_ratios] { append body "  let veb$n = v(e$n)\n" }
    append body "  print [join $names { }]"
    set deck [size::fill [size::template pnp_tc] [dict create header [size::corner_header tt] \
        current $current tr [expr {$t0 + $kelvin}] device $device q2 [join $q2 \n] loop [size::temp_loop $body]]]
    set table [size::table [size::ngspice pnp_tc $deck] $names $temps]
    set veb1 [size::column $table veb1]
    set eq1 [size::eq1_fit $temps $veb1]
    size::say [format "step 2: V_EB1 %.4f V at -40 C, %.4f V at 27 C, %.4f V at 85 C; eq. 1 fit V_BG %.4f V, eta - m %.3f (residual %.1f uV)" \
        [lindex $veb1 0] [size::at_t0 $table veb1] [lindex $veb1 end] \
        [dict get $eq1 vbg] [dict get $eq1 eta_m] [expr {[dict get $eq1 residual] * 1e6}]]
    set result [dict create eq1 $eq1 veb1 $veb1 veb1_t0 [size::at_t0 $table veb1]]
    foreach n [size::drawable_ratios] {
        set dveb {}
        foreach a $veb1 b [size::column $table veb$n] { lappend dveb [expr {$a - $b}] }
        set line [size::line_fit $temps $dveb]
        dict set line at_t0 [expr {[size::at_t0 $table veb1] - [size::at_t0 $table veb$n]}]
        dict set result dveb $n [dict create values $dveb line $line at_t0 [dict get $line at_t0]]
        size::say [format "step 2: N = %2d: Delta V_EB %.3f mV at -40 C, %.3f mV at 27 C, %.3f mV at 85 C; slope %.4f mV/K against VT ln N / T %.4f mV/K" \
            $n [expr {1e3 * [lindex $dveb 0]}] [expr {1e3 * [dict get $line at_t0]}] [expr {1e3 * [lindex $dveb end]}] \
            [expr {1e3 * [dict get $line slope]}] [expr {1e3 * $kq * log($n)}]]
    }
    return $result
}

# step 3: one PTAT pair
proc size::step3 {} {
    variable ptat
    variable current
    variable temps
    variable t0
    variable kelvin
    variable kq
    dict with ptat {}
    set body "  let vsg1 = v(s1) - v(g)\n  let vsg2 = v(s2) - v(g)\n  let vptat = vsg1 - vsg2\n  print vsg1 vsg2 vptat"
    set deck [size::fill [size::template ptat_pair] [dict create header [size::corner_header tt] gate $gate \
        bias [expr {$current * $share}] tr [expr {$t0 + $kelvin}] fet $fet w $w l $l f1 $f1 f2 $f2 loop [size::temp_loop $body]]]
    set table [size::table [size::ngspice ptat_pair $deck] {vsg1 vsg2 vptat} $temps]
    set vptat [size::column $table vptat]
    set fit [size::eq4_fit $temps $vptat [expr {double($f2) / $f1}]]
    set slope [dict get [size::line_fit $temps $vptat] slope]
    dict set fit slope $slope
    dict set fit v0 [expr {[dict get $fit offset] / log(double($f2) / $f1)}]
    size::say [format "step 3: %s %gx%g um, %d:%d fingers, %.1f nA a device at 27 C: V_PTAT %.3f mV at -40 C, %.3f mV at 85 C; eq. 4 eta %.4f and offset %.2f mV (residual %.1f uV); V_SG1 %.3f V at 27 C" \
        $fet $w $l $f1 $f2 [expr {$current * $share * 1e9}] [expr {1e3 * [lindex $vptat 0]}] [expr {1e3 * [lindex $vptat end]}] \
        [dict get $fit eta] [expr {1e3 * [dict get $fit offset]}] [expr {1e6 * [dict get $fit residual]}] [size::at_t0 $table vsg1]]
    size::say [format "step 3: the offset is %.2f mV for each unit of ln(K2/K1), %.0f %% of the PTAT term eta VT ln(K2/K1) at 27 C" \
        [expr {1e3 * [dict get $fit v0]}] [expr {100 * [dict get $fit v0] / ([dict get $fit eta] * $kq * ($t0 + $kelvin))}]]
    return $fit
}

# a string of units from first to last, inner nodes prefix1 ..
proc size::string_lines {first last prefix count device params well} {
    set out {}
    for {set k 1} {$k <= $count} {incr k} {
        set a [expr {$k == 1 ? $first : "$prefix[expr {$k - 1}]"}]
        set b [expr {$k == $count ? $last : "$prefix$k"}]
        lappend out "Xu$k $a $b $well $device $params"
    }
    return [join $out \n]
}

# the core round an ideal amplifier; taps are unit counts of R3 from Q1
proc size::core {name corner l1 w3 l3 n3 taps} {
    variable device
    variable n
    variable r1_device
    variable r1_units
    variable temps
    set r1 [size::string_lines top bottom m $r1_units sky130_fd_pr__$r1_device "l=$l1" 0]
    set r3 [size::string_lines t0 t$n3 t $n3 sky130_fd_pr__res_generic_pd "w=$w3 l=$l3" well]
    set names {veb1 veb2 i_core vctat}
    set body "  let veb1 = v(x)\n  let veb2 = v(y)\n  let i_core = 1e-6 * v(ctl)\n  let vctat = v(ctat)\n"
    foreach k $taps {
        if {$k == $n3} {
            append body "  let vr3_$k = v(ctat) - v(x)\n"
        } else {
            append body "  let vr3_$k = v(xr3.t$k) - v(x)\n"
        }
        lappend names vr3_$k
    }
    append body "  print [join $names { }]"
    set fields [dict create header [size::corner_header $corner] device $device n $n n3 $n3 r1units $r1 r3units $r3]
    set draft [size::fill [size::template core] [dict merge $fields {rs0 {} loop {}}]]
    lassign [size::pd_lines $draft $n3] units rs0 probe
    set deck [size::fill [size::template core] [dict merge $fields [dict create rs0 $rs0 loop [size::temp_loop "$body\n$probe"]]]]
    set out [size::ngspice $name $deck]
    size::pd_judge $name $out $units
    return [size::table $out $names $temps]
}

# VREF of a tap: half the tap voltage plus the PTAT term a T and its offset b
proc size::vref {table k a b {at {}}} {
    variable kelvin
    variable temps
    if {$at eq ""} { set at $temps }
    set out {}
    foreach t $at {
        set row [dict get $table [expr {double($t)}]]
        lappend out [expr {([dict get $row veb1] + [dict get $row vr3_$k]) / 2.0 + $a * ($t + $kelvin) + $b}]
    }
    return $out
}

# a tap at scaled resistance of a probe string: V_R3 x fraction
proc size::vref_scaled {table k_probe fraction a b} {
    variable kelvin
    variable temps
    set out {}
    foreach t $temps {
        set row [dict get $table [expr {double($t)}]]
        lappend out [expr {([dict get $row veb1] + $fraction * [dict get $row vr3_$k_probe]) / 2.0 + $a * ($t + $kelvin) + $b}]
    }
    return $out
}

# mirror outputs, and the nmos tails that copy the amplifier's and the buffer's legs
proc size::branch_currents {} {
    variable branches
    variable tailed
    foreach name $tailed {
        if {![dict exists $branches $name]} { error "the tailed leg $name is no branch of the mirror" }
    }
    set out {}
    foreach {name share} $branches {
        lappend out $name $share
        if {$name in $tailed} { lappend out ${name}_tail $share }
    }
    return $out
}

proc size::mirror_fingers {per_current} {
    variable branches
    set out {}
    foreach {name share} $branches {
        set f [expr {$share * $per_current}]
        if {abs($f - round($f)) > 1e-9 || round($f) < 1} { error "mirror branch $name: $share of $per_current fingers is no whole number of at least 1" }
        lappend out $name [expr {int(round($f))}]
    }
    return $out
}

proc size::stage_product {stages} {
    set p 1.0
    foreach pair $stages {
        lassign $pair f1 f2
        set p [expr {$p * double($f2) / $f1}]
    }
    return $p
}

# the schematic over temperature at one corner: a dc sweep, with an op at
# t0 that the sweep must meet within 0.1 mV. one op a point fails on this
# loop in ngspice's stepping at some points, where the sweep carries on
proc size::schematic {name plan corner} {
    variable scratch
    variable temps
    variable t0
    set fet [dict get $plan mirror fet]
    set code [dict get $plan trim_default]
    set bits [lmap b {0 1 2 3} {expr {($code >> $b) & 1 ? "vdd" : "0"}}]
    set q1 [dict get $plan mirror_fingers q1]
    set device "@m.xdut.xcore.xq1_1_1.msky130_fd_pr__$fet\[id\]"
    set nodeset "v(xdut.vbias)=1.3 v(xdut.vctat)=1.0 v(xdut.vctat_half)=0.5 v(xdut.vptat1)=0.55 v(xdut.vptat2)=0.6 v(vref)=0.64"
    set names {vref vhalf vctat vptat1 vptat2 idd i_core vr3}
    set body "save all $device\noption temp=$t0\nop\nlet op_vref = v(vref)\nprint op_vref\n"
    append body "dc temp [lindex $temps 0] [lindex $temps end] [expr {[lindex $temps 1] - [lindex $temps 0]}]\n"
    append body "let vref = v(vref)\nlet vhalf = v(xdut.vctat_half)\nlet vctat = v(xdut.vctat)\n"
    append body "let vptat1 = v(xdut.vptat1)\nlet vptat2 = v(xdut.vptat2)\nlet idd = -i(vdd)\n"
    append body "let i_core = $q1 * $device\nlet vr3 = v(xdut.vctat) - v(xdut.xcore.x)\n"
    append body "wrdata sweep.data [join $names { }]"
    set fields [dict create header [size::corner_header $corner] netlist [schematic::generate $plan] code [join $bits { }] nodeset $nodeset]
    set draft [size::fill [size::template schematic] [dict merge $fields {rs0 {} loop {}}]]
    lassign [size::pd_lines $draft [expr {[dict get $plan r3_units] + 2 * [dict get $plan r3_dummies]}]] units rs0 probe
    set deck [size::fill [size::template schematic] [dict merge $fields [dict create rs0 $rs0 loop "$body\n$probe"]]]
    set out [size::ngspice $name $deck]
    size::pd_judge $name $out $units
    set table [size::sweep_data [size::slurp [file join $scratch $name sweep.data]] $names $temps]
    if {![regexp -line {^op_vref\s*=\s*(\S+)\s*$} $out -> op] || ![string is double -strict $op]} {
        error "$name: no op_vref line in the ngspice output"
    }
    # the row at t0, between the sweep's points about it
    lassign [lmap t $temps {expr {abs($t - $t0) < 5 ? $t : [continue]}}] below above
    set share [expr {($t0 - $below) / double($above - $below)}]
    set row {}
    foreach key $names {
        set lo [dict get $table [expr {double($below)}] $key]
        dict set row $key [expr {$lo + $share * ([dict get $table [expr {double($above)}] $key] - $lo)}]
    }
    if {abs([dict get $row vref] - $op) > 1e-4} {
        error [format "%s: the sweep reads VREF %.6f V at %g C where an op reads %.6f V" $name [dict get $row vref] $t0 $op]
    }
    dict set table [expr {double($t0)}] $row
    return $table
}

# step 5: the schematic at tt, and the ratios corrected against its slope at 27 C
proc size::step5 {plan eta} {
    variable corrections
    variable temps
    variable kq
    set stages [dict get $plan ptat_fingers]
    set f1 [lmap stage $stages {lindex $stage 0}]
    set tried {}
    for {set i 1} {$i <= $corrections} {incr i} {
        set lnp [expr {log([size::stage_product $stages])}]
        dict set plan ptat_fingers $stages
        set table [size::schematic schematic_tt_$i $plan tt]
        set vref [size::column $table vref]
        set slope [size::slope_at_t0 $temps $vref]
        set ptat [lmap a $vref b [size::column $table vhalf] {expr {$a - $b}}]
        set eta_run [expr {[size::slope_at_t0 $temps $ptat] / ($kq * $lnp)}]
        set box [size::box $vref 125.0]
        size::say [format "step 5: run %d, stages %s: VREF %.4f V at 27 C, slope %+.4f mV/K, box %.2f ppm/C; eta of the simulated stages %.4f (step 3: %.4f)" \
            $i $stages [size::at_t0 $table vref] [expr {$slope * 1e3}] $box $eta_run $eta]
        dict set tried $stages [dict create slope $slope box $box table $table]
        set next [dict get [size::ratios [expr {exp([size::correct $lnp $slope $eta_run])}] $f1 [size::drawable_fingers]] stages]
        if {[dict exists $tried $next]} break
        set stages $next
    }
    set pick {}
    dict for {candidate run} $tried {
        if {$pick eq "" || abs([dict get $run slope]) < abs([dict get $tried $pick slope])} { set pick $candidate }
    }
    size::say [format "step 5: stages %s kept, slope %+.4f mV/K at 27 C on the schematic" $pick [expr {[dict get $tried $pick slope] * 1e3}]]
    dict set plan ptat_fingers $pick
    return $plan
}

# step 7: every predicted figure beside the schematic's
proc size::step7 {plan predicted} {
    variable temps
    variable kq
    variable t0
    variable kelvin
    dict with predicted {}
    set runs {}
    foreach corner {tt ss ff} { dict set runs $corner [size::schematic schematic_final_$corner $plan $corner] }
    set sim [dict get $runs tt]
    set row [dict get $sim [expr {double($t0)}]]
    set stage_in [dict get $row vhalf]
    set stages {}
    set sum 0.0
    foreach pair [dict get $plan ptat_fingers] out {vptat1 vptat2 vref} {
        lassign $pair f1 f2
        set lnr [expr {log(double($f2) / $f1)}]
        set hand [expr {$lnr * ($eta * $kq * ($t0 + $kelvin) + $v0)}]
        set sum [expr {$sum + $hand}]
        lappend stages [list $pair $hand [expr {[dict get $row $out] - $stage_in}]]
        set stage_in [dict get $row $out]
    }
    size::say [format "step 7: I %.2f nA predicted, %.2f nA on the schematic at tt, 27 C" [expr {$i * 1e9}] [expr {[dict get $row i_core] * 1e9}]]
    size::say [format "step 7: V_R3 at the default tap %.2f mV predicted, %.2f mV simulated" [expr {$v_r3 * 1e3}] [expr {[dict get $row vr3] * 1e3}]]
    size::say [format "step 7: VCTAT_HALF %.4f V predicted, %.4f V simulated" [expr {$tap / 2.0}] [dict get $row vhalf]]
    set k 0
    foreach s $stages {
        lassign $s pair hand run
        size::say [format "step 7: stage %d (%s): V_PTAT %.2f mV predicted, %.2f mV simulated" [incr k] [join $pair :] [expr {$hand * 1e3}] [expr {$run * 1e3}]]
    }
    size::say [format "step 7: VREF %.4f V predicted, %.4f V simulated at tt, 27 C" [expr {$tap / 2.0 + $sum}] [dict get $row vref]]
    foreach corner {tt ss ff} {
        set run [dict get $runs $corner]
        set vref [size::column $run vref]
        set half [size::column $run vhalf]
        set stages [lmap a $vref b $half {expr {$a - $b}}]
        size::say [format "step 7: box %.2f ppm/C at %s on the schematic; slope %+.4f mV/K and curvature %+.3f uV/K2 of VREF, of which VCTAT_HALF %+.3f and the stages %+.3f uV/K2" \
            [size::box $vref 125.0] $corner [expr {[size::slope_at_t0 $temps $vref] * 1e3}] [expr {[size::curvature $temps $vref] * 1e6}] \
            [expr {[size::curvature $temps $half] * 1e6}] [expr {[size::curvature $temps $stages] * 1e6}]]
    }
    size::say [format "step 7: box %.2f ppm/C predicted at tt" $box]
    size::say [format "step 7: supply current %.3f uA predicted, %.3f uA simulated at tt, 27 C; %.3f uA predicted, %.3f uA simulated at ff" \
        [expr {$current * 1e6}] [expr {[dict get $row idd] * 1e6}] [expr {$current_ff * 1e6}] \
        [expr {[dict get $runs ff [expr {double($t0)}] idd] * 1e6}]]
    size::say [format "step 7: sigma/mean of VREF %.3f %% predicted by step 6; the mc row simulates it in signoff" [expr {$mismatch * 100}]]
}

proc size::sizes_text {plan} {
    set out "# written by make sizing (tclsh sizing/size.tcl); the schematic and the layout read it, nothing is retyped\n"
    append out "set sizes {\n"
    foreach {k v} $plan {
        append out [format "    %-20s %s\n" $k [list $v]]
    }
    append out "}\n"
    return $out
}

proc size::main {} {
    variable n
    variable current
    variable r1_units
    variable l_probe
    variable t0
    variable kq
    variable kelvin
    variable temps
    variable codes
    variable margin
    variable max_units
    variable branches
    variable ptat
    variable corners
    variable root
    variable runs
    variable r1_device
    variable r3_widths
    variable fingers_per_current
    variable cells
    variable drain
    variable vref_limits
    variable vref_guard
    variable device
    variable box_limit
    variable current_limit
    variable report
    set start [clock milliseconds]
    file mkdir [file join $root build sizing]

    # step 1
    set fits [size::step1]
    set k1 [expr {-[dict get $fits r_high k]}]
    set k3 [dict get $fits r_pd_[size::width_tag [lindex $r3_widths 0]] k]
    size::say [format "step 1: K1 = %+.4e /K (eq. 5), K3 = %+.4e /K (eq. 6), K1 + K3 = %.4e /K" $k1 $k3 [expr {$k1 + $k3}]]

    # step 2 and eq. 8 for each drawable N
    set pnp [size::step2]
    if {[lsearch -exact [size::drawable_ratios] $n] < 0} {
        error "N = $n is not drawn by pnp_array ([size::drawable_ratios])"
    }
    set eta_m [dict get $pnp eq1 eta_m]
    foreach m [size::drawable_ratios] {
        set line [dict get $pnp dveb $m line]
        set rho [size::eq8 $eta_m [dict get $line slope] $k1 $k3]
        set r1 [expr {[dict get $line at_t0] / $current}]
        size::say [format "step 4: N = %2d: eq. 8 R3/R1 %.3f, R1 %.1f kOhm, R3 %.1f kOhm, A1's offset into VREF x %.2f" \
            $m $rho [expr {$r1 / 1e3}] [expr {$rho * $r1 / 1e3}] [expr {$rho / 2}]]
    }
    set line [dict get $pnp dveb $n line]
    set rho [size::eq8 $eta_m [dict get $line slope] $k1 $k3]
    size::say [format "step 4: N = %d, the ratio of the bandgap's PNP array; eq. 8 R3/R1 = %.4f" $n $rho]

    # step 3
    set pair [size::step3]
    set eta [dict get $pair eta]
    set v0 [dict get $pair v0]

    # R1 from the design current
    set r1_target [expr {[dict get $line at_t0] / $current}]
    set per_um1 [dict get $fits r_high per_um]
    set fixed1 [dict get $fits r_high fixed]
    set l1 [format %.2f [expr {($r1_target / $r1_units - $fixed1) / $per_um1}]]
    set r1 [expr {$r1_units * ($fixed1 + $per_um1 * $l1)}]
    size::say [format "R1: %d units of %s, l %.2f um: %.2f kOhm at 27 C (target %.2f kOhm)" $r1_units $r1_device $l1 [expr {$r1 / 1e3}] [expr {$r1_target / 1e3}]]

    # R3's design value: the smallest whose VREF lies vref_guard inside the
    # vref row's upper limit. the stages' offset lifts VREF, eq. 8's value
    # would leave it above the window, and more R3 than this tilts the curvature
    lassign [size::vref_window $vref_limits] vref_min vref_max
    set target [expr {$vref_max - $vref_guard}]
    size::say [format "step 4: VREF target %.4f V, %.0f mV inside the vref row (%.2f to %.2f V)" $target [expr {$vref_guard * 1e3}] $vref_min $vref_max]

    # R3's width: the narrowest whose design value holds the margin at tt, ss and ff
    set chosen {}
    foreach w $r3_widths {
        set column r_pd_[size::width_tag $w]
        set r_probe [expr {[dict get $fits $column fixed] + [dict get $fits $column per_um] * $l_probe}]
        set n_probe [expr {max(1, round($rho * $r1 / $r_probe))}]
        set probe {}
        foreach corner {tt ss ff} {
            dict set probe $corner [size::core probe_${corner}_[size::width_tag $w] $corner $l1 $w $l_probe $n_probe [list $n_probe]]
        }
        set tt [dict get $probe tt]
        set fraction [size::target_fraction $temps [size::column $tt veb1] [size::column $tt vr3_$n_probe] $target $eta $v0 0.2]
        set rho_w [expr {$fraction * $n_probe * $r_probe / $r1}]
        set design [size::design $tt $n_probe $fraction $eta $v0]
        set boxes {}
        foreach corner {tt ss ff} {
            lappend boxes $corner [size::box [size::vref_scaled [dict get $probe $corner] $n_probe $fraction [dict get $design a] [dict get $design b]] 125.0]
        }
        size::say [format "R3 width %.2f um: R3/R1 %.3f for the target (eq. 8: %.3f); box at the design value %s ppm/C" \
            $w $rho_w $rho [join [lmap {c b} $boxes {format "%s %.1f" $c $b}] {, }]]
        lassign [size::worst $boxes] worst_corner worst_box
        if {$chosen eq "" && $worst_box <= $margin} {
            set chosen [dict create w $w column $column r_probe $r_probe n_probe $n_probe probe $probe design $design rho_target $rho_w]
        }
    }
    if {$chosen eq ""} { error [format "R3: no width in %s holds %.0f ppm/C at tt, ss and ff" $r3_widths $margin] }
    dict with chosen {}
    set per_um3 [dict get $fits $column per_um]
    set fixed3 [dict get $fits $column fixed]
    size::say [format "eq. 11: V_CTAT slope %.4f mV/K at 27 C, PTAT product %.1f; whole fingers %s give %.1f, a PTAT term of %.4f mV/K and an offset of %.2f mV" \
        [expr {[dict get $design ctat_slope] * 1e3}] [dict get $design product] [dict get $design stages] [dict get $design whole] \
        [expr {[dict get $design a] * 1e3}] [expr {[dict get $design b] * 1e3}]]
    set ptat_a [dict get $design a]
    set ptat_b [dict get $design b]

    # R3/R1 against the box and VREF at tt, the PTAT term for zero slope at 27 C
    set tt [dict get $probe tt]
    foreach ratio {1 2 3 4 5 6 7 8} {
        set f [expr {$ratio * $r1 / ($n_probe * $r_probe)}]
        set tap [lmap a [size::column $tt veb1] b [size::column $tt vr3_$n_probe] {expr {$a + $f * $b}}]
        set lnp [dict get [size::vref_at_t0 [size::quadratic_at_t0 $temps $tap] [size::slope_at_t0 $temps $tap] $eta $v0] lnp]
        set vref [size::vref_scaled $tt $n_probe $f [expr {$eta * $kq * $lnp}] [expr {$v0 * $lnp}]]
        size::say [format "R3/R1 %.0f at tt: tap %.4f V at -40 C, box %.2f ppm/C (%.3f mV), VREF %.4f V at 27 C" \
            $ratio [lindex $tap 0] [size::box $vref 125.0] [expr {1e3 * ([tcl::mathfunc::max {*}$vref] - [tcl::mathfunc::min {*}$vref])}] \
            [expr {([size::at_t0 $tt veb1] + $f * [size::at_t0 $tt vr3_$n_probe]) / 2.0 + $lnp * ($eta * $kq * ($t0 + $kelvin) + $v0)}]]
    }

    foreach corner {r1low_r3high r1high_r3low} {
        dict set probe $corner [size::core probe_$corner $corner $l1 $w $l_probe $n_probe [list $n_probe]]
    }

    # trim: unit length, step and default code
    set best {}
    set least {}
    for {set k_def 12} {$k_def <= $max_units} {incr k_def} {
        set l3 [format %.2f [expr {($rho_target * $r1 / $k_def - $fixed3) / $per_um3}]]
        if {$l3 < 2.10 || $l3 > 100} continue
        set r_unit [expr {$fixed3 + $per_um3 * $l3}]
        for {set step 1} {$step <= 4} {incr step} {
            for {set c_def 0} {$c_def < $codes} {incr c_def} {
                set k_min [expr {$k_def - $step * $c_def}]
                set k_max [expr {$k_min + $step * ($codes - 1)}]
                if {$k_min < 1 || $k_max > $max_units} continue
                set worst 0.0
                foreach corner {r1low_r3high r1high_r3low} {
                    set boxes {}
                    for {set c 0} {$c < $codes} {incr c} {
                        set f [expr {($k_min + $step * $c) * $r_unit / ($n_probe * $r_probe)}]
                        lappend boxes [size::box [size::vref_scaled [dict get $probe $corner] $n_probe $f $ptat_a $ptat_b] 125.0]
                    }
                    set worst [expr {max($worst, [lindex [size::best_code $boxes] 1])}]
                }
                if {$least eq "" || $worst < $least} { set least $worst }
                if {$worst > $margin} continue
                set key [list $k_max [format %.3f $worst] $step]
                if {$best eq "" || [size::before $key [lindex $best 0]]} {
                    set best [list $key [dict create k_def $k_def l3 $l3 step $step c_def $c_def k_min $k_min k_max $k_max worst $worst]]
                }
            }
        }
    }
    if {$best eq ""} {
        error [format "trim: no R3 string of %d codes brings both opposite extremes under %.0f ppm/C (the best string reaches %.1f ppm/C)" $codes $margin $least]
    }
    set trim [lindex $best 1]
    dict with trim {}
    set taps {}
    for {set c 0} {$c < $codes} {incr c} { lappend taps [expr {$k_min + $step * $c}] }
    size::say [format "trim: R3 string of %d units of res_generic_pd %.2f x %.2f um, taps %s (units from Q1), default code %d (%d units), step %d units" \
        $k_max $w $l3 $taps $c_def $k_def $step]

    # final runs with the sized strings
    set final {}
    foreach corner [dict keys $corners] {
        dict set final $corner [size::core core_$corner $corner $l1 $w $l3 $k_max [lsort -integer -unique [concat $taps $k_max]]]
    }
    set results {}
    foreach corner [dict keys $corners] {
        set table [dict get $final $corner]
        set boxes {}
        foreach k $taps { lappend boxes [size::box [size::vref $table $k $ptat_a $ptat_b] 125.0] }
        lassign [size::best_code $boxes] code box
        set i27 [size::at_t0 $table i_core]
        set vctat [size::column $table vctat]
        set vr3 [size::column $table vr3_$k_def]
        dict set results $corner [dict create default [lindex $boxes $c_def] best_code $code best $box boxes $boxes i27 $i27]
        size::say [format "core %-13s I %.2f nA at 27 C; V_CTAT %.4f / %.4f / %.4f V and V_R3 at the default tap %.2f / %.2f / %.2f mV at -40 / 27 / 85 C; VREF %.4f V at 27 C; box %.2f ppm/C at the default code, best code %d at %.2f ppm/C" \
            $corner [expr {$i27 * 1e9}] [lindex $vctat 0] [size::at_t0 $table vctat] [lindex $vctat end] \
            [expr {1e3 * [lindex $vr3 0]}] [expr {1e3 * [size::at_t0 $table vr3_$k_def]}] [expr {1e3 * [lindex $vr3 end]}] \
            [size::vref $table $k_def $ptat_a $ptat_b [list $t0]] [lindex $boxes $c_def] $code $box]
    }
    # hand figures at tt beside the run: I from Delta V_EB and R1, V_R3 by eq. 8's product, the tap
    set table [dict get $final tt]
    set r3_def [expr {$k_def * ($fixed3 + $per_um3 * $l3)}]
    foreach t [list -40 $t0 85] {
        set i [lsearch -exact [concat $temps [list $t0]] $t]
        if {$t == $t0} {
            set veb1 [dict get $pnp veb1_t0]
            set dveb [dict get $pnp dveb $n at_t0]
        } else {
            set veb1 [lindex [dict get $pnp veb1] $i]
            set dveb [lindex [dict get $pnp dveb $n values] $i]
        }
        set dt [expr {$t - $t0}]
        set i_hand [expr {$dveb / ($r1 * (1 - $k1 * $dt))}]
        set vr3_hand [expr {$i_hand * $r3_def * (1 + $k3 * $dt)}]
        set row [dict get $table [expr {double($t)}]]
        size::say [format "hand at %3.0f C: I %.2f nA (run %.2f), V_R3 %.2f mV (run %.2f), tap V_EB1 + V_R3 %.4f V (run %.4f)" \
            $t [expr {$i_hand * 1e9}] [expr {[dict get $row i_core] * 1e9}] [expr {$vr3_hand * 1e3}] [expr {[dict get $row vr3_$k_def] * 1e3}] \
            [expr {$veb1 + $vr3_hand}] [expr {[dict get $row veb1] + [dict get $row vr3_$k_def]}]]
        # a solution that loses current in R3 reads V_R3 off the hand value
        if {$t == $t0 && abs([dict get $row vr3_$k_def] / $vr3_hand - 1) > 0.01} {
            error [format "core at tt: V_R3 %.2f mV departs from I R3 = %.2f mV by more than 1 %%" \
                [expr {[dict get $row vr3_$k_def] * 1e3}] [expr {$vr3_hand * 1e3}]]
        }
    }
    size::say [format "trim: taps span %+.1f %% to %+.1f %% of the default R3 (%.1f kOhm at 27 C), %.1f %% a code" \
        [expr {100.0 * ($k_min - $k_def) / $k_def}] [expr {100.0 * ($k_max - $k_def) / $k_def}] [expr {$r3_def / 1e3}] [expr {100.0 * $step / $k_def}]]

    lassign [size::worst [list r1low_r3high [dict get $results r1low_r3high best] r1high_r3low [dict get $results r1high_r3low best]]] worst_name worst_box
    size::say [format "trim: the worse opposite extreme is %s, best code at %.2f ppm/C against %.0f ppm/C" $worst_name $worst_box $box_limit]
    if {$worst_box > $box_limit} { error "trim: the best code at $worst_name reads $worst_box ppm/C, past $box_limit ppm/C" }
    foreach corner [dict keys $corners] {
        size::say "trim: ppm/C of codes 0 to [expr {$codes - 1}] at $corner: [lmap b [dict get $results $corner boxes] {format %.1f $b}]"
    }

    # supply current at ff with res low, and the decoupling at ss, -40 C
    set currents [size::branch_currents]
    set sum [size::current_sum [dict get $results ff i27] $currents]
    size::say [format "current: planned branches sum to %.3f uA at ff with res low (I %.2f nA), limit %.2f uA" \
        [expr {$sum * 1e6}] [expr {[dict get $results ff i27] * 1e9}] [expr {$current_limit * 1e6}]]
    set i_cold [lindex [size::column [dict get $final ss] i_core] 0]
    set tail [expr {[dict get $branches ptat3] * $i_cold}]
    set cap [size::decap_max $tail]
    size::say [format "decoupling: last PTAT tail %.2f nA at ss, -40 C; C <= %.2f pF" [expr {$tail * 1e9}] [expr {$cap * 1e12}]]

    # q2's drain resistor, of R1's kind: R3's whole string at the match
    # temperature. res_xhigh_po's body is a behavioural source that overflowed
    # in ngspice's gmin stepping at ss ('out of range for ^')
    set match_dt [expr {[dict get $drain match] - $t0}]
    set r3_top [expr {$k_max * ($fixed3 + $per_um3 * $l3) * (1 + $k3 * $match_dt)}]
    set k_drain [dict get $fits r_high k]
    set drain_l [format %.2f [expr {($r3_top / (1 + $k_drain * $match_dt) / [dict get $drain units] - $fixed1) / $per_um1}]]
    size::say [format "drain: %d units of %s, l %s um, %.1f kOhm against R3's %.1f kOhm at %s C" [dict get $drain units] [dict get $drain device] \
        $drain_l [expr {[dict get $drain units] * ($fixed1 + $per_um1 * $drain_l) * (1 + $k_drain * $match_dt) / 1e3}] \
        [expr {$r3_top / 1e3}] [dict get $drain match]]

    # the draft sizes
    set plan [list \
        pnp_device $device n $n current_na [format %.1f [expr {$current * 1e9}]] \
        r1_device $r1_device r1_l $l1 r1_units $r1_units \
        r3_device res_generic_pd r3_w [format %.2f $w] r3_l $l3 r3_units $k_max r3_dummies 2 \
        trim_taps $taps trim_default $c_def \
        ptat_fet [dict get $ptat fet] ptat_w [dict get $ptat w] ptat_l [dict get $ptat l] ptat_fingers [dict get $design stages] \
        mirror_fingers [size::mirror_fingers $fingers_per_current] \
        {*}$cells \
        drain_resistor [list device [dict get $drain device] l $drain_l units [dict get $drain units]] \
        vref_cap_max_pf [format %.2f [expr {$cap * 1e12}]]]

    # step 6: mismatch, then step 5: the ratios against the schematic
    set figures [dict create r3_over_r1 [expr {$r3_def / $r1}] v_r3 [dict get $table [expr {double($t0)}] vr3_$k_def] \
        vref [size::vref $table $k_def $ptat_a $ptat_b [list $t0]] n $n current $current]
    set mm [size::mismatch_step $plan $figures]
    set plan [dict get $mm sizes]
    set plan [size::step5 $plan $eta]

    # step 7: predicted beside simulated
    size::step7 $plan [dict create i [dict get $results tt i27] v_r3 [dict get $table [expr {double($t0)}] vr3_$k_def] \
        tap [expr {[dict get $table [expr {double($t0)}] veb1] + [dict get $table [expr {double($t0)}] vr3_$k_def]}] \
        eta $eta v0 $v0 box [dict get $results tt default] current [size::current_sum [dict get $results tt i27] $currents] \
        current_ff $sum mismatch [dict get $mm ratio]]

    file mkdir [file join $root blocks bandgap]
    size::spit [file join $root blocks bandgap sizes.tcl] [size::sizes_text $plan]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    size::say [format "wrote blocks/bandgap/sizes.tcl after %d ngspice runs in %.1f s" $runs $seconds]
    size::spit [file join $root build sizing report.txt] $report
}

# eq. 11 on a tap of the tt probe: slope, product, whole fingers, the PTAT term and its offset
proc size::design {table n_probe fraction eta v0} {
    variable temps
    variable kq
    variable ptat
    set tap {}
    foreach a [size::column $table veb1] b [size::column $table vr3_$n_probe] { lappend tap [expr {$a + $fraction * $b}] }
    set slope [size::slope_at_t0 $temps $tap]
    set product [size::eq11 $slope $eta]
    set ratios [size::ratios $product [dict get $ptat f1] [size::drawable_fingers]]
    set lnp [expr {log([dict get $ratios product])}]
    return [dict create ctat_slope $slope product $product stages [dict get $ratios stages] whole [dict get $ratios product] \
        a [expr {$eta * $kq * $lnp}] b [expr {$v0 * $lnp}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main} msg]} {
        puts stderr "size.tcl: $msg"
        exit 1
    }
}
