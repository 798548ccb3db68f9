namespace eval size {
    variable mismatch_samples 60
    variable mismatch_seed 20261225
    variable mismatch_aim 0.006
    variable mismatch_limit 0.010
    variable mismatch_ngspice ngspice
    variable mismatch_parallel 2
    variable mismatch_timeout 1800
    # figures of the caller against the schematic's own op
    variable mismatch_agree 0.10
    # simulated gains against the hand formulas
    variable mismatch_gain_agree 0.03
    variable mismatch_init {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}
    variable mismatch_sized {amp mirror ptat1 ptat2 ptat3 divider}
    variable mismatch_ladders {
        amp     {fingers {2 4 6 8 12 16}}
        mirror  {series {1} fingers {8 12 16}}
        divider {series {2 4 6 8} buffer {1 2 4}}
    }
    variable mismatch_memo {}
}

source [file join $size::root blocks bandgap schematic.tcl]

# sub-cell text of the generator's procs
proc size::mismatch_cell {script} {
    set schematic::out {}
    uplevel 1 $script
    set text $schematic::out
    set schematic::out {}
    return $text
}

# tt at 27 C with the kit's mismatch switched on, one draw an instance
proc size::mismatch_header {} {
    variable mismatch_seed
    return "[size::header tt nom]\n.param MC_MM_SWITCH=1\n.option seed=$mismatch_seed\n.option klu\n.temp 27"
}

# copies of a cell, bench lines, one op and a value a copy
proc size::mismatch_deck {title cell bench names} {
    set out "$title\n[size::mismatch_header]\n\n$cell\nVdd VDD 0 1.8\n$bench\n.control\nop\n"
    foreach {name expression} $names {
        append out "let $name = $expression\nprint $name\n"
    }
    append out ".endc\n.end\n"
    return $out
}

# A1: VBIAS held, INP servoed until the held output carries no current.
# the servo's 1e10 V/A meets a gm near 1 uS: a loop gain of about 1e4
proc size::mismatch_amp_deck {sizes bias} {
    variable mismatch_samples
    set cell [size::mismatch_cell {schematic::amp $sizes}]
    set vx [dict get $bias vx]
    set bench "Vinn INN 0 $vx\n"
    set names {}
    for {set k 1} {$k <= $mismatch_samples} {incr k} {
        append bench "Vout$k VB$k 0 [dict get $bias vbias]\n"
        append bench "Bin$k INP$k 0 V = $vx - 1e10 * i(vout$k)\n"
        append bench "Xamp$k INP$k INN VB$k VDD 0 bgr_amp\n"
        lappend names mm_$k "v(inp$k) - v(inn)" rest_$k "i(vout$k)"
    }
    return [size::mismatch_deck "mismatch: bgr_amp, offset at INP" $cell $bench $names]
}

# core mirror: q2 at the design current by a servo on the gate (1e9 V/A
# against a gm near 4 uS)
proc size::mismatch_mirror_deck {sizes bias} {
    variable mismatch_samples
    set current [expr {[dict get $sizes current_na] * 1e-9}]
    set cell [size::mismatch_cell {
        schematic::line ".subckt bgr_mirror D1 D2 G VDD"
        schematic::mirror $sizes q1 D1 G [dict get $sizes mirror_fingers q1]
        schematic::mirror $sizes q2 D2 G [dict get $sizes mirror_fingers q2]
        schematic::line ".ends bgr_mirror"
    }]
    set bench ""
    set names {}
    for {set k 1} {$k <= $mismatch_samples} {incr k} {
        append bench "Vq1_$k D1_$k 0 [dict get $bias vtop]\n"
        append bench "Vq2_$k D2_$k 0 [dict get $bias vq2drain]\n"
        append bench "Bg$k G$k 0 V = [dict get $bias vbias] + 1e9 * (i(vq2_$k) - $current)\n"
        append bench "Xm$k D1_$k D2_$k G$k VDD bgr_mirror\n"
        lappend names mm_$k "i(vq1_$k) / i(vq2_$k) - 1" rest_$k "i(vq2_$k) / $current - 1"
    }
    return [size::mismatch_deck "mismatch: core mirror, q1 over q2" $cell $bench $names]
}

# one PTAT stage: V(OUT) - V(IN) at its working input
proc size::mismatch_ptat_deck {sizes bias k} {
    variable mismatch_samples
    lassign [lindex [dict get $sizes ptat_fingers] [expr {$k - 1}]] f1 f2
    set cell [size::mismatch_cell {schematic::ptat $sizes $k $f1 $f2}]
    set bench "Vin IN 0 [dict get $bias vin$k]\nVbias VBIAS 0 [dict get $bias vbias]\n"
    set names {}
    for {set c 1} {$c <= $mismatch_samples} {incr c} {
        append bench "Xptat$c IN OUT$c VBIAS VDD 0 bgr_ptat$k\n"
        lappend names mm_$c "v(out$c) - v(in)"
    }
    return [size::mismatch_deck "mismatch: bgr_ptat$k, V(OUT) - V(IN)" $cell $bench $names]
}

# the divider and its buffer: V(VCTAT_HALF) - V(VCTAT)/2
proc size::mismatch_divider_deck {sizes bias} {
    variable mismatch_samples
    set cell [size::mismatch_cell {schematic::divider $sizes}]
    set bench "Vctat VCTAT 0 [dict get $bias vctat]\nVbias VBIAS 0 [dict get $bias vbias]\n"
    set names {}
    for {set c 1} {$c <= $mismatch_samples} {incr c} {
        append bench "Xdivider$c VCTAT HALF$c VBIAS VDD 0 bgr_divider\n"
        lappend names mm_$c "v(half$c) - v(vctat) / 2"
    }
    return [size::mismatch_deck "mismatch: bgr_divider, V(VCTAT_HALF) - V(VCTAT)/2" $cell $bench $names]
}

# q1 and the n units of q2 at the design current, as bgr_core places them
proc size::mismatch_pnp_deck {sizes} {
    variable mismatch_samples
    set kit $schematic::kit
    set current [expr {[dict get $sizes current_na] * 1e-9}]
    set pnp ${kit}pnp_05v5_[dict get $sizes pnp_device]
    set n [schematic::whole n [dict get $sizes n] 2]
    set bench ""
    set names {}
    for {set c 1} {$c <= $mismatch_samples} {incr c} {
        append bench "I1_$c 0 X$c $current\nXq1_$c 0 0 X$c $pnp\nI2_$c 0 Y$c $current\n"
        for {set k 1} {$k <= $n} {incr k} { append bench "Xq2_${c}_$k 0 0 Y$c $pnp\n" }
        lappend names mm_$c "v(x$c) - v(y$c)"
    }
    return [size::mismatch_deck "mismatch: q1 and q2, V_EB1 - V_EB2" "" $bench $names]
}

# R1's string at its working voltage, as bgr_core places it
proc size::mismatch_r1_deck {sizes bias} {
    variable mismatch_samples
    set kit $schematic::kit
    set units [schematic::whole r1_units [dict get $sizes r1_units]]
    set v [expr {[dict get $bias vptop] - [dict get $bias vy]}]
    set bench ""
    set names {}
    for {set c 1} {$c <= $mismatch_samples} {incr c} {
        append bench "Vr$c T$c 0 $v\n"
        set a T$c
        for {set k 1} {$k <= $units} {incr k} {
            set z [expr {$k == $units ? 0 : "R${c}_$k"}]
            append bench "Xr1_${c}_$k $a $z 0 $kit[dict get $sizes r1_device] l=[dict get $sizes r1_l]\n"
            set a $z
        }
        lappend names mm_$c "-$v / i(vr$c)"
    }
    return [size::mismatch_deck "mismatch: R1, resistance" "" $bench $names]
}

# pairs of one device at equal current, as diodes: V_GS1 - V_GS2
proc size::mismatch_pair_deck {fet w l fingers current} {
    variable mismatch_samples
    set cell [size::mismatch_cell {
        schematic::line ".subckt pair A B"
        schematic::fingers a A A 0 0 $fet $w $l $fingers
        schematic::fingers b B B 0 0 $fet $w $l $fingers
        schematic::line ".ends pair"
    }]
    set bench ""
    set names {}
    for {set c 1} {$c <= $mismatch_samples} {incr c} {
        append bench "Ia$c 0 A$c $current\nIb$c 0 B$c $current\nXpair$c A$c B$c pair\n"
        lappend names mm_$c "v(a$c) - v(b$c)"
    }
    return [size::mismatch_deck "mismatch: $fet pair, $fingers fingers of $w/$l" $cell $bench $names]
}

# up to mismatch_parallel runs at once, each in its own folder; name -> output
proc size::mismatch_runs {jobs} {
    variable scratch
    variable runs
    variable mismatch_parallel
    variable mismatch_timeout
    variable mismatch_init
    variable mismatch_ngspice
    set queue $jobs
    set running {}
    set done {}
    set failed {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $mismatch_parallel} {
            set queue [lassign $queue name deck]
            set dir [file join $scratch $name]
            file delete -force $dir
            file mkdir $dir
            size::spit [file join $dir $name.sp] $deck
            size::spit [file join $dir .spiceinit] "[join $mismatch_init \n]\n"
            set saved [array get ::env]
            set ::env(OMP_NUM_THREADS) 1
            set ::env(SPICE_USERINIT_DIR) $dir
            set here [pwd]
            cd $dir
            # stderr apart: its notes would otherwise break stdout's lines in two
            set rc [catch {open [list | $mismatch_ngspice -b $name.sp 2> $name.stderr] r} ch]
            cd $here
            array unset ::env OMP_NUM_THREADS
            array unset ::env SPICE_USERINIT_DIR
            array set ::env $saved
            if {$rc} {
                lappend failed "ngspice could not be run as '$mismatch_ngspice' on $name: $ch"
                continue
            }
            fconfigure $ch -blocking 0
            incr runs
            dict set running $name [dict create ch $ch start [tcl::clock::milliseconds] out ""]
        }
        after 200
        foreach name [dict keys $running] {
            set job [dict get $running $name]
            set ch [dict get $job ch]
            dict append job out [read $ch]
            set seconds [expr {([tcl::clock::milliseconds] - [dict get $job start]) / 1000.0}]
            if {![eof $ch]} {
                if {$seconds > $mismatch_timeout} {
                    catch {exec kill [pid $ch]}
                    catch {close $ch}
                    dict unset running $name
                    lappend failed "ngspice on $name ran past $mismatch_timeout s and was stopped"
                } else {
                    dict set running $name $job
                }
                continue
            }
            fconfigure $ch -blocking 1
            set rc [catch {close $ch} err opts]
            dict unset running $name
            set out [dict get $job out]
            set notes [file join $scratch $name $name.stderr]
            if {[file exists $notes]} { append out \n [size::slurp $notes] }
            size::spit [file join $scratch $name $name.out] $out
            if {$rc} {
                set code [dict get $opts -errorcode]
                if {[lindex $code 0] eq "CHILDSTATUS"} {
                    lappend failed "ngspice exited with [lindex $code 2] on $name: [pdrs0::first_error $out]"
                } else {
                    lappend failed "ngspice on $name: $err"
                }
                continue
            }
            set bad [pdrs0::first_error $out]
            if {$bad ne ""} {
                lappend failed "ngspice reported an error on $name: $bad"
                continue
            }
            size::say [format "mismatch run %s: %.1f s" $name $seconds]
            dict set done $name $out
        }
    }
    if {[llength $failed]} { error [join $failed "; "] }
    return $done
}

# prefix_K = value for K = 1 .. count, each once
proc size::mismatch_values {text count {prefix mm}} {
    set values [dict create]
    foreach line [split [string map {\r ""} $text] \n] {
        if {![regexp "^${prefix}_(\\S*)\\s*=\\s*(.*)\$" $line -> k v]} continue
        set v [string trim $v]
        if {![string is integer -strict $k] || $k < 1 || $k > $count} {
            error "ngspice output: ${prefix}_$k lies outside samples 1 to $count"
        }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "ngspice output: garbled value '$v' of ${prefix}_$k"
        }
        if {[dict exists $values $k]} { error "ngspice output: ${prefix}_$k twice" }
        dict set values $k [expr {double($v)}]
    }
    set out {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $values $k]} { error "ngspice output: no ${prefix}_$k of $count samples" }
        lappend out [dict get $values $k]
    }
    return $out
}

# mean and sample sigma of the copies
proc size::mismatch_stats {values} {
    variable mismatch_samples
    set n [llength $values]
    if {$n != $mismatch_samples} { error "mismatch: $n samples, not $mismatch_samples" }
    if {[llength [lsort -real -unique $values]] != $n} {
        error "mismatch: [expr {$n - [llength [lsort -real -unique $values]]}] of $n copies repeat another's value; the copies do not differ"
    }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    if {$sigma <= 0} { error "mismatch: zero spread over $n copies" }
    return [dict create mean $mean sigma $sigma]
}

# the bandgap at its default code without mismatch: working voltages
proc size::mismatch_bias {sizes name} {
    set netlist [schematic::generate $sizes]
    set taps [dict get $sizes trim_taps]
    set default [lindex $taps [dict get $sizes trim_default]]
    set top [dict get $sizes r3_units]
    set code {}
    for {set b 0} {(1 << $b) < [llength $taps]} {incr b} {
        lappend code [expr {([dict get $sizes trim_default] >> $b) & 1 ? "VDD" : "0"}]
    }
    set probes [list vbias xdut.vbias vx xdut.xcore.x vy xdut.xcore.y vptop xdut.xcore.ptop vq2drain xdut.xcore.q2drain vtop xdut.tap$top \
        vtap xdut.tap$default vctat xdut.vctat vhalf xdut.vctat_half vptat1 xdut.vptat1 vptat2 xdut.vptat2 vref vref]
    set body "op\n"
    foreach {key node} $probes { append body "let $key = v($node)\nprint $key\n" }
    set deck "mismatch: the bandgap at tt, 27 C, without mismatch\n[size::header tt nom]\n.temp 27\n\n$netlist\n"
    append deck "VDD VDD 0 1.8\nXdut VDD 0 VREF [join $code { }] bandgap\n.control\n@rs0@\n$body@probe@\n.endc\n.end\n"
    lassign [size::pd_lines [string map {@rs0@ {} @probe@ {}} $deck] [expr {$top + 2 * [dict get $sizes r3_dummies]}]] units rs0 probe
    set out [dict get [size::mismatch_runs [list $name [string map [list @rs0@ $rs0 @probe@ $probe] $deck]]] $name]
    size::pd_judge $name $out $units
    set bias {}
    foreach {key node} $probes { dict set bias $key [size::mismatch_named $out $key] }
    # the loop holds PTOP on Q1's emitter; a run that settled elsewhere does not
    if {abs([dict get $bias vptop] - [dict get $bias vx]) > 1e-3} {
        error [format "%s: PTOP %.4f V and Q1's emitter %.4f V differ by more than 1 mV: the op is not the working point" \
            $name [dict get $bias vptop] [dict get $bias vx]]
    }
    dict set bias vin1 [dict get $bias vhalf]
    dict set bias vin2 [dict get $bias vptat1]
    dict set bias vin3 [dict get $bias vptat2]
    return $bias
}

# one name = value line
proc size::mismatch_named {text name} {
    set found {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {![regexp "^$name\\s*=\\s*(.*)\$" $line -> v]} continue
        set v [string trim $v]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "ngspice output: garbled value '$v' of $name"
        }
        lappend found [expr {double($v)}]
    }
    if {[llength $found] != 1} { error "ngspice output: [llength $found] lines of $name, not 1" }
    return [lindex $found 0]
}

# gains into VREF at 27 C, ideal amplifier and mirror:
#   I2 R1 = VT ln(N I1 / I2) + vos, V_CTAT = V_EB1 + I1 R3, VREF = V_CTAT / 2 + PTAT
#   offset vos: dI / I = vos / (I R1) = vos / (VT ln N),
#     dV_CTAT = VT dI / I + R3 dI = vos (R3 / R1 + 1 / ln N)
#   ratio error, I1 = (1 + e) I2: dI2 R1 = VT e, dI1 / I = e (1 + 1 / ln N),
#     dV_CTAT = (VT + V_R3) dI1 / I = e (1 + 1 / ln N) (V_R3 + VT)
#   R1 (1 + r): dI / I = -r, dV_CTAT = -r (V_R3 + VT)
#   V_EB1 - V_EB2 of the PNP pair adds to vos
#   PTAT stage and divider: one to one
proc size::mismatch_gains {figures} {
    variable kq
    variable kelvin
    variable t0
    foreach key {r3_over_r1 v_r3 n} {
        if {![dict exists $figures $key]} { error "mismatch: the figures give no $key" }
    }
    dict with figures {}
    if {$n < 2} { error "mismatch: N = $n leaves no Delta V_EB" }
    if {$r3_over_r1 <= 0 || $v_r3 <= 0} { error "mismatch: R3/R1 $r3_over_r1 and V_R3 $v_r3 must be positive" }
    set vt [expr {$kq * ($t0 + $kelvin)}]
    set ln [expr {log($n)}]
    set amp [expr {($r3_over_r1 + 1.0 / $ln) / 2.0}]
    return [dict create amp $amp mirror [expr {(1.0 + 1.0 / $ln) * ($v_r3 + $vt) / 2.0}] \
        ptat1 1.0 ptat2 1.0 ptat3 1.0 divider 1.0 pnp $amp r1 [expr {($v_r3 + $vt) / 2.0}]]
}

# root sum of squares of sigma x gain; each term, the sum and sigma / mean
proc size::mismatch_predict {sigmas gains vref} {
    if {$vref <= 0} { error "mismatch: VREF $vref is not positive" }
    set terms {}
    set sum 0.0
    dict for {name sigma} $sigmas {
        if {![dict exists $gains $name]} { error "mismatch: no gain for $name" }
        if {$sigma < 0} { error "mismatch: the sigma of $name is negative" }
        set part [expr {$sigma * [dict get $gains $name]}]
        set sum [expr {$sum + $part * $part}]
        lappend terms $name [dict create sigma $sigma gain [dict get $gains $name] volts $part ratio [expr {$part / $vref}]]
    }
    set total [expr {sqrt($sum)}]
    return [dict create terms $terms sigma $total ratio [expr {$total / $vref}]]
}

# met, missed (between aim and limit) or a stop past the limit
proc size::mismatch_verdict {ratio} {
    variable mismatch_aim
    variable mismatch_limit
    if {$ratio > $mismatch_limit} {
        error [format "mismatch: nothing in the candidate range reaches %.1f %%: the least predicted sigma/mean is %.3f %%" \
            [expr {100 * $mismatch_limit}] [expr {100 * $ratio}]]
    }
    return [expr {$ratio <= $mismatch_aim ? "met" : "missed"}]
}

# variance of VREF at the aim, V^2
proc size::mismatch_target {vref} {
    variable mismatch_aim
    return [expr {($mismatch_aim * $vref) ** 2}]
}

# candidates of each sized structure as changes to sizes.tcl
proc size::mismatch_candidates {sizes} {
    variable mismatch_ladders
    set out {}
    set amp {}
    foreach f [dict get $mismatch_ladders amp fingers] { lappend amp [dict create amp_fingers $f] }
    dict set out amp $amp

    # the other legs keep their shares of q1, in whole fingers (even where a load takes half)
    set fingers [dict get $sizes mirror_fingers]
    set q1 [dict get $fingers q1]
    if {[dict get $fingers q2] != $q1} { error "mismatch: mirror_fingers q1 $q1 and q2 [dict get $fingers q2] differ" }
    set mirror {}
    foreach s [dict get $mismatch_ladders mirror series] {
        foreach f [dict get $mismatch_ladders mirror fingers] {
            set legs {}
            set whole 1
            dict for {leg count} $fingers {
                set scaled [expr {$count * $f}]
                if {$scaled % $q1 || ($leg in {amp buffer} && ($scaled / $q1) % 2)} { set whole 0; break }
                lappend legs $leg [expr {$scaled / $q1}]
            }
            if {$whole} { lappend mirror [dict create mirror_series $s mirror_fingers $legs] }
        }
    }
    if {![llength $mirror]} { error "mismatch: no mirror candidate keeps the shares of mirror_fingers {$fingers} whole" }
    dict set out mirror $mirror

    # the stages keep the fingers of the temperature design: their current
    # density sets their curvature (doc/sizing.md, Mismatch), so they are measured only
    foreach pair [dict get $sizes ptat_fingers] k {1 2 3} {
        dict set out ptat$k [list [dict create ptat$k $pair]]
    }

    set divider {}
    foreach s [dict get $mismatch_ladders divider series] {
        foreach f [dict get $mismatch_ladders divider buffer] {
            lappend divider [dict create divider_series $s buffer_fingers $f]
        }
    }
    dict set out divider $divider
    return $out
}

# sizes of a choice: one candidate of each sized structure
proc size::mismatch_apply {sizes choice} {
    dict for {name change} $choice {
        dict for {key value} $change {
            switch -glob -- $key {
                amp_fingers { dict set sizes amp fingers $value }
                mirror_series { dict set sizes mirror series $value }
                mirror_fingers { dict set sizes mirror_fingers $value }
                ptat? {
                    set stages [dict get $sizes ptat_fingers]
                    lset stages [expr {[string index $key end] - 1}] $value
                    dict set sizes ptat_fingers $stages
                }
                divider_series { dict set sizes divider series $value }
                buffer_fingers { dict set sizes buffer fingers $value }
                default { error "mismatch: no size $key" }
            }
        }
    }
    return $sizes
}

# gate area of the MOS lines of a text, um2
proc size::mismatch_gate_area {text} {
    set area 0.0
    foreach line [split $text \n] {
        if {[regexp {^X\S+ .* w=(\S+) l=(\S+)$} $line -> w l]} { set area [expr {$area + $w * $l}] }
    }
    return $area
}

# a structure's sub-cell, its gate area and the area Pelgrom scales by
proc size::mismatch_structure {sizes name} {
    switch -glob -- $name {
        amp {
            set cell [size::mismatch_cell {schematic::amp $sizes}]
            dict with sizes amp { set scale [expr {double($w) * $l * $fingers}] }
        }
        mirror {
            set cell [size::mismatch_cell {
                schematic::mirror $sizes q1 D1 G [dict get $sizes mirror_fingers q1]
                schematic::mirror $sizes q2 D2 G [dict get $sizes mirror_fingers q2]
            }]
            dict with sizes mirror { set scale [expr {double($w) * $l * $series * [dict get $sizes mirror_fingers q1]}] }
        }
        ptat? {
            set k [string index $name end]
            lassign [lindex [dict get $sizes ptat_fingers] [expr {$k - 1}]] f1 f2
            set cell [size::mismatch_cell {schematic::ptat $sizes $k $f1 $f2}]
            set scale [expr {double([dict get $sizes ptat_w]) * [dict get $sizes ptat_l] * $f1}]
        }
        divider {
            set cell [size::mismatch_cell {schematic::divider $sizes}]
            dict with sizes divider { set scale [expr {double(min($w_upper, $w_lower)) * $l * $series}] }
        }
        default { error "mismatch: no structure $name" }
    }
    return [dict create cell $cell area [size::mismatch_gate_area $cell] scale $scale \
        context [list [dict get $sizes mirror] [dict get $sizes mirror_fingers]]]
}

# sigma of a structure: its measurement, or Pelgrom from the nearest measured
# size, one with the same mirror before any other
proc size::mismatch_sigma {cache name cell scale context} {
    if {[dict exists $cache $name $cell]} { return [dict get $cache $name $cell sigma] }
    set best {}
    if {[dict exists $cache $name]} {
        dict for {other entry} [dict get $cache $name] {
            set key [list [expr {[dict get $entry context] ne $context}] [expr {abs(log(double($scale) / [dict get $entry scale]))}]]
            if {$best eq "" || [size::before $key [lindex $best 0]]} { set best [list $key $entry] }
        }
    }
    if {$best eq ""} { error "mismatch: $name has no measured size to scale from" }
    set entry [lindex $best 1]
    return [expr {[dict get $entry sigma] * sqrt(double([dict get $entry scale]) / $scale)}]
}

# greedy search: from the least candidate of each structure, take the step
# with the most variance saved per um2 until the variance reaches the target.
# evaluate takes a list of indices and returns {area variance}
proc size::mismatch_greedy {counts evaluate target} {
    set state [lrepeat [llength $counts] 0]
    lassign [{*}$evaluate $state] area variance
    while {$variance > $target} {
        set moves {}
        for {set s 0} {$s < [llength $counts]} {incr s} {
            for {set c 0} {$c < [lindex $counts $s]} {incr c} {
                if {$c == [lindex $state $s]} continue
                set next [lreplace $state $s $s $c]
                lassign [{*}$evaluate $next] a v
                if {$a <= $area || $v >= $variance} continue
                lappend moves [list [expr {($variance - $v) / ($a - $area)}] $next $a $v]
            }
        }
        if {![llength $moves]} break
        lassign [size::mismatch_best $moves] gain state area variance
    }

    # then give back area: the step down that saves the most and keeps the aim
    while {$variance <= $target} {
        set moves {}
        for {set s 0} {$s < [llength $counts]} {incr s} {
            for {set c 0} {$c < [lindex $counts $s]} {incr c} {
                if {$c == [lindex $state $s]} continue
                set next [lreplace $state $s $s $c]
                lassign [{*}$evaluate $next] a v
                if {$a >= $area || $v > $target} continue
                lappend moves [list [expr {$area - $a}] $next $a $v]
            }
        }
        if {![llength $moves]} break
        lassign [size::mismatch_best $moves] saved state area variance
    }
    return [list $state $area $variance]
}

# the move whose first figure is largest; the first of equals
proc size::mismatch_best {moves} {
    if {![llength $moves]} { error "mismatch: no move to choose from" }
    set best {}
    foreach m $moves {
        if {$best eq "" || [lindex $m 0] > [lindex $best 0]} { set best $m }
    }
    return $best
}

# the gains of mismatch_gains against a run of the core round an ideal amplifier
proc size::mismatch_gain_check {sizes} {
    variable mismatch_gain_agree
    set step 1e-4
    set n [dict get $sizes n]
    set n3 [lindex [dict get $sizes trim_taps] [dict get $sizes trim_default]]
    set pnp sky130_fd_pr__pnp_05v5_[dict get $sizes pnp_device]
    set q2 {}
    for {set k 1} {$k <= $n} {incr k} { lappend q2 "Xq2_$k 0 0 y $pnp" }
    set q2 [join $q2 \n]
    set fields [dict create header "[size::header tt nom]\n.temp 27" device [dict get $sizes pnp_device] q2 $q2 n3 $n3 step $step \
        r1units [size::string_lines top bottom m [dict get $sizes r1_units] sky130_fd_pr__[dict get $sizes r1_device] "l=[dict get $sizes r1_l]" 0] \
        r3units [size::string_lines t0 t$n3 t $n3 sky130_fd_pr__[dict get $sizes r3_device] "w=[dict get $sizes r3_w] l=[dict get $sizes r3_l]" well]]
    set draft [size::fill [size::template mismatch_core] [dict merge $fields {rs0 {} probe {}}]]
    lassign [size::pd_lines $draft $n3] units rs0 probe
    set name mismatch_gains
    set out [dict get [size::mismatch_runs [list $name [size::fill [size::template mismatch_core] [dict merge $fields [dict create rs0 $rs0 probe $probe]]]]] $name]
    size::pd_judge $name $out $units
    set ctat {}
    foreach line [split $out \n] {
        if {[regexp {^v\(ctat\)\s*=\s*(\S+)} $line -> v]} { lappend ctat $v }
    }
    if {[llength $ctat] != 4} { error "mismatch_gains: [llength $ctat] lines of v(ctat), not 4" }
    foreach key {v(x) v(y) v(ptop)} { dict set op $key [size::mismatch_named $out [string map {( \\( ) \\)} $key]] }
    set figures [dict create n $n v_r3 [expr {[lindex $ctat 0] - [dict get $op v(x)]}] \
        r3_over_r1 [expr {([lindex $ctat 0] - [dict get $op v(x)]) / ([dict get $op v(ptop)] - [dict get $op v(y)])}]]
    set hand [size::mismatch_gains $figures]
    set out {}
    foreach name {amp mirror r1} c [lrange $ctat 1 end] {
        set run [expr {abs($c - [lindex $ctat 0]) / 2.0 / $step}]
        set off [expr {$run / [dict get $hand $name] - 1}]
        size::say [format "mismatch gains: %-6s by hand %.4f, by the ideal core %.4f (%+.2f %%), at R3/R1 %.4f, V_R3 %.2f mV" \
            $name [dict get $hand $name] $run [expr {100 * $off}] [dict get $figures r3_over_r1] [expr {1e3 * [dict get $figures v_r3]}]]
        if {abs($off) > $mismatch_gain_agree} {
            error [format "mismatch gains: %s by hand %.4f departs from the ideal core's %.4f by more than %.0f %%" \
                $name [dict get $hand $name] $run [expr {100 * $mismatch_gain_agree}]]
        }
        dict set out $name $run
    }
    return $out
}

# the kit's sigma of one device's threshold, V um, from models_global.spice
proc size::mismatch_avt {fet} {
    set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    foreach line [split [size::slurp $file] \n] {
        if {[regexp "^\\+?\\s*sw_mm_vth0_sky130_fd_pr__${fet}\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value]} { error "models_global.spice: garbled sw_mm_vth0 of $fet: $value" }
            return $value
        }
    }
    error "models_global.spice has no sw_mm_vth0 of $fet"
}

# area law: A1's pair device at its fingers and at four times as many.
# 60 samples put the sigma of a sigma at 1 / sqrt(2 x 59) = 9.2 %, so a
# ratio of two is held to 3 sigma of its log (13 % a sigma), a sigma to its
# hand value to 3 sigma
proc size::mismatch_area_law {sizes} {
    variable mismatch_samples
    dict with sizes amp {}
    set current [expr {[dict get $sizes current_na] * 1e-9 * [dict get $sizes mirror_fingers amp] / [dict get $sizes mirror_fingers q1] / 2.0}]
    set jobs {}
    foreach f [list $fingers [expr {4 * $fingers}]] {
        lappend jobs mismatch_pair_$f [size::mismatch_pair_deck $fet $w $l $f $current]
    }
    set outputs [size::mismatch_runs $jobs]
    set avt [size::mismatch_avt $fet]
    set sigmas {}
    foreach f [list $fingers [expr {4 * $fingers}]] {
        set sigma [dict get [size::mismatch_stats [size::mismatch_values [dict get $outputs mismatch_pair_$f] $mismatch_samples]] sigma]
        set hand [expr {sqrt(2.0) * $avt / sqrt($w * $l * $f)}]
        size::say [format "mismatch area law: %s %g/%g x %d, %.2f nA a side: sigma of dV_GS %.4f mV, kit by hand sqrt(2) x %.3f mV um / sqrt(W L fingers) = %.4f mV" \
            $fet $w $l $f [expr {$current * 1e9}] [expr {1e3 * $sigma}] [expr {1e3 * $avt}] [expr {1e3 * $hand}]]
        if {abs(log($sigma / $hand)) > 3 * 0.092} {
            error [format "mismatch area law: sigma %.4f mV at %d fingers lies past 3 sigma of the kit's %.4f mV" [expr {1e3 * $sigma}] $f [expr {1e3 * $hand}]]
        }
        lappend sigmas $sigma
    }
    set ratio [expr {[lindex $sigmas 0] / [lindex $sigmas 1]}]
    size::say [format "mismatch area law: four times the area divides sigma by %.3f (2 by Pelgrom)" $ratio]
    if {abs(log($ratio / 2.0)) > 3 * 0.13} {
        error [format "mismatch area law: four times the area divides sigma by %.3f, past 3 sigma of 2" $ratio]
    }
    return $ratio
}

# a structure's deck
proc size::mismatch_structure_deck {sizes bias name} {
    switch -glob -- $name {
        amp { return [size::mismatch_amp_deck $sizes $bias] }
        mirror { return [size::mismatch_mirror_deck $sizes $bias] }
        ptat? { return [size::mismatch_ptat_deck $sizes $bias [string index $name end]] }
        divider { return [size::mismatch_divider_deck $sizes $bias] }
        pnp { return [size::mismatch_pnp_deck $sizes] }
        r1 { return [size::mismatch_r1_deck $sizes $bias] }
        default { error "mismatch: no structure $name" }
    }
}

# sigma and mean of a structure's output; R1's sigma relative to its mean
proc size::mismatch_judge {name out} {
    variable mismatch_samples
    set stats [size::mismatch_stats [size::mismatch_values $out $mismatch_samples]]

    # a servo that did not settle leaves current in its held node
    if {$name eq "amp"} {
        foreach rest [size::mismatch_values $out $mismatch_samples rest] {
            if {abs($rest) > 1e-12} { error "mismatch: A1's held output carries [format %.3g $rest] A, the servo did not settle" }
        }
    }
    if {$name eq "mirror"} {
        foreach rest [size::mismatch_values $out $mismatch_samples rest] {
            if {abs($rest) > 1e-3} { error "mismatch: q2 runs [format %+.3g $rest] off the design current, the servo did not settle" }
        }
    }
    if {$name eq "r1"} {
        dict set stats sigma [expr {[dict get $stats sigma] / [dict get $stats mean]}]
    }
    return $stats
}

# sigma of the named structures at sizes, into the cache under their sub-cells
proc size::mismatch_measure {cache sizes bias names tag} {
    variable mismatch_samples
    set jobs {}
    foreach name $names { lappend jobs ${tag}_$name [size::mismatch_structure_deck $sizes $bias $name] }
    set outputs [size::mismatch_runs $jobs]
    foreach name $names {
        set stats [size::mismatch_judge $name [dict get $outputs ${tag}_$name]]
        if {$name in {pnp r1}} {
            set structure [dict create cell "" scale 1.0 context {}]
        } else {
            set structure [size::mismatch_structure $sizes $name]
        }
        dict set cache $name [dict get $structure cell] [dict create sigma [dict get $stats sigma] mean [dict get $stats mean] \
            scale [dict get $structure scale] context [dict get $structure context] run ${tag}_$name]
        size::say [format "mismatch %-8s sigma %s, mean %s over %d copies (run %s)" $name [size::mismatch_units $name [dict get $stats sigma]] \
            [expr {$name eq "r1" ? [format "%.2f kOhm" [expr {[dict get $stats mean] / 1e3}]] : [size::mismatch_units $name [dict get $stats mean]]}] \
            $mismatch_samples ${tag}_$name]
    }
    return $cache
}

# area and variance of a state of the search, indices in the order of mismatch_sized
proc size::mismatch_evaluate {sizes candidates cache gains fixed state} {
    variable mismatch_sized
    variable mismatch_memo
    set mirror [lindex $state [lsearch -exact $mismatch_sized mirror]]
    set choice {}
    foreach name $mismatch_sized index $state { dict set choice $name [lindex [dict get $candidates $name] $index] }
    set applied {}
    set area 0.0
    set variance $fixed
    foreach name $mismatch_sized index $state {
        set key [list $name $index $mirror]
        if {![dict exists $mismatch_memo $key]} {
            if {$applied eq ""} { set applied [size::mismatch_apply $sizes $choice] }
            dict set mismatch_memo $key [size::mismatch_structure $applied $name]
        }
        set structure [dict get $mismatch_memo $key]
        set area [expr {$area + [dict get $structure area]}]
        set sigma [size::mismatch_sigma $cache $name [dict get $structure cell] [dict get $structure scale] [dict get $structure context]]
        set variance [expr {$variance + ($sigma * [dict get $gains $name]) ** 2}]
    }
    return [list $area $variance]
}

proc size::mismatch_units {name value} {
    if {$name in {mirror r1}} { return [format "%.4f %%" [expr {100 * $value}]] }
    return [format "%.4f mV" [expr {1e3 * $value}]]
}

proc size::mismatch_gain_units {name gain} {
    if {$name in {mirror r1}} { return [format "%.4f mV/%%" [expr {10 * $gain}]] }
    return [format "x %.4f" $gain]
}

# the sizes the search sets, in words
proc size::mismatch_describe {sizes} {
    set out {}
    dict with sizes amp { lappend out "A1 pair $fet $w/$l x $fingers" }
    dict with sizes mirror { lappend out "mirror $fet $w/$l x $series in series, [dict get $sizes mirror_fingers q1] fingers a branch" }
    lappend out "PTAT [dict get $sizes ptat_fet] [dict get $sizes ptat_w]/[dict get $sizes ptat_l] [join [lmap p [dict get $sizes ptat_fingers] {join $p :}] {, }]"
    dict with sizes divider { lappend out "divider $fet $w_upper and $w_lower/$l x $series in series" }
    dict with sizes buffer { lappend out "buffer $fet $w/$l x $fingers" }
    return [join $out "; "]
}

proc size::mismatch_report {title prediction vref} {
    size::say "mismatch $title:"
    foreach {name term} [dict get $prediction terms] {
        size::say [format "  %-8s sigma %-12s gain %-14s %.4f mV at VREF, %.4f %% of VREF" $name \
            [size::mismatch_units $name [dict get $term sigma]] [size::mismatch_gain_units $name [dict get $term gain]] \
            [expr {1e3 * [dict get $term volts]}] [expr {100 * [dict get $term ratio]}]]
    }
    size::say [format "  predicted sigma %.4f mV, sigma/mean %.4f %% of %.4f V" [expr {1e3 * [dict get $prediction sigma]}] \
        [expr {100 * [dict get $prediction ratio]}] $vref]
}

# step 6: mismatch. figures: r3_over_r1 (R3 at the default tap over R1), v_r3
# (V_R3 at the default tap, V), vref (V) and n, at tt, 27 C
proc size::mismatch_step {sizes figures} {
    variable mismatch_sized
    variable mismatch_aim
    variable mismatch_agree
    variable mismatch_memo
    variable runs
    set start [tcl::clock::milliseconds]
    set first $runs
    set mismatch_memo {}
    foreach key {r3_over_r1 v_r3 vref n} {
        if {![dict exists $figures $key]} { error "mismatch: the figures give no $key" }
    }
    if {[dict get $figures n] != [dict get $sizes n]} { error "mismatch: the figures' N [dict get $figures n] is not sizes.tcl's [dict get $sizes n]" }
    set vref [dict get $figures vref]

    # gains, and the same gains from the ideal core
    set gains [size::mismatch_gains $figures]
    size::mismatch_gain_check $sizes

    # the figures against the schematic's own op
    set bias [size::mismatch_bias $sizes mismatch_bias_given]
    set own [dict create r3_over_r1 [expr {([dict get $bias vtap] - [dict get $bias vx]) / ([dict get $bias vptop] - [dict get $bias vy])}] \
        v_r3 [expr {[dict get $bias vtap] - [dict get $bias vx]}] vref [dict get $bias vref]]
    dict for {key value} $own {
        size::say [format "mismatch figures: %-10s given %.5g, the schematic's op %.5g" $key [dict get $figures $key] $value]
        if {abs([dict get $figures $key] / $value - 1) > $mismatch_agree} {
            error [format "mismatch: the figure %s %.5g departs from the schematic's %.5g by more than %.0f %%" \
                $key [dict get $figures $key] $value [expr {100 * $mismatch_agree}]]
        }
    }
    size::say [format "mismatch working point: VBIAS %.4f V, Q1's emitter %.4f V, PTOP %.4f V, R3's top %.4f V, V_CTAT %.4f V, PTAT inputs %.4f / %.4f / %.4f V" \
        [dict get $bias vbias] [dict get $bias vx] [dict get $bias vptop] [dict get $bias vtop] [dict get $bias vctat] \
        [dict get $bias vin1] [dict get $bias vin2] [dict get $bias vin3]]

    size::mismatch_area_law $sizes

    # the given sizes
    set cache [size::mismatch_measure {} $sizes $bias [concat $mismatch_sized pnp r1] given]
    set sigmas {}
    foreach name [concat $mismatch_sized pnp r1] {
        set cell [expr {$name in {pnp r1} ? "" : [dict get [size::mismatch_structure $sizes $name] cell]}]
        dict set sigmas $name [dict get $cache $name $cell sigma]
    }
    set given [size::mismatch_predict $sigmas $gains $vref]
    size::say "mismatch given sizes: [size::mismatch_describe $sizes]"
    size::mismatch_report "at the given sizes" $given $vref
    set fixed 0.0
    foreach name {pnp r1} { set fixed [expr {$fixed + ([dict get $sigmas $name] * [dict get $gains $name]) ** 2}] }

    # search, then measure what it chose, until its choice is all measured
    set candidates [size::mismatch_candidates $sizes]
    set counts [lmap name $mismatch_sized {llength [dict get $candidates $name]}]
    set target [size::mismatch_target $vref]
    set round 0
    while 1 {
        lassign [size::mismatch_greedy $counts [list size::mismatch_evaluate $sizes $candidates $cache $gains $fixed] $target] state area variance
        set choice {}
        foreach name $mismatch_sized index $state { dict set choice $name [lindex [dict get $candidates $name] $index] }
        set chosen [size::mismatch_apply $sizes $choice]
        set missing {}
        set predicted {}
        foreach name $mismatch_sized {
            set structure [size::mismatch_structure $chosen $name]
            if {[dict exists $cache $name [dict get $structure cell]]} continue
            lappend missing $name
            dict set predicted $name [size::mismatch_sigma $cache $name [dict get $structure cell] [dict get $structure scale] [dict get $structure context]]
        }
        size::say [format "mismatch search %d: %.0f um2, predicted sigma/mean %.4f %%; %s; to measure: %s" $round $area \
            [expr {100 * sqrt($variance) / $vref}] [size::mismatch_describe $chosen] [expr {[llength $missing] ? $missing : "none"}]]
        if {![llength $missing]} break
        incr round
        set bias [size::mismatch_bias $chosen mismatch_bias_$round]
        size::say [format "mismatch search %d: VBIAS %.4f V, VREF %.4f V without mismatch" $round [dict get $bias vbias] [dict get $bias vref]]
        dict for {name sigma} $predicted {
            size::say [format "mismatch search %d: %-8s by Pelgrom from the nearest measured size %s" $round $name [size::mismatch_units $name $sigma]]
        }
        set cache [size::mismatch_measure $cache $chosen $bias $missing round$round]
    }

    set sigmas [dict create]
    foreach name $mismatch_sized { dict set sigmas $name [dict get $cache $name [dict get [size::mismatch_structure $chosen $name] cell] sigma] }
    foreach name {pnp r1} { dict set sigmas $name [dict get $cache $name "" sigma] }
    set result [size::mismatch_predict $sigmas $gains $vref]
    size::say "mismatch chosen sizes: [size::mismatch_describe $chosen]"
    set bias [size::mismatch_bias $chosen mismatch_bias_chosen]
    size::say [format "mismatch chosen sizes: VBIAS %.4f V, VREF %.4f V without mismatch" [dict get $bias vbias] [dict get $bias vref]]
    size::mismatch_report "at the chosen sizes" $result $vref
    set verdict [size::mismatch_verdict [dict get $result ratio]]
    if {$verdict eq "missed"} {
        size::say [format "mismatch: the aim of %.1f %% is missed; the least the search reached is %.4f %%" [expr {100 * $mismatch_aim}] [expr {100 * [dict get $result ratio]}]]
    }
    size::say [format "mismatch: %d ngspice runs in %.1f s" [expr {$runs - $first}] [expr {([tcl::clock::milliseconds] - $start) / 1000.0}]]
    return [dict create sizes $chosen terms [dict get $result terms] sigma [dict get $result sigma] ratio [dict get $result ratio] \
        verdict $verdict given $given gains $gains bias $bias]
}
