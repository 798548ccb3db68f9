namespace eval sizing {
    variable root   $::dt::root
    variable cases  [file join $root tests cases sizing]
    variable models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    # k/q and Tr written out here, apart from lib.tcl's own
    variable kq     [expr {1.380649e-23 / 1.602176634e-19}]
    variable tr     300.15
}

source [file join $sizing::root sizing lib.tcl]

set size::scratch [file normalize [file join $doric::build ngspice]]

# a figure against its hand value
proc sizing::near {got want {rel 1e-9}} {
    if {![string is double -strict $got]} { return "not a number: $got" }
    set off [expr {abs($got - $want) / abs($want)}]
    if {$off <= $rel} { return ok }
    return [format "%.10g against %.10g by hand, %.2g relative past %.0e" $got $want $off $rel]
}

proc sizing::refused {script} {
    set rc [catch {uplevel 1 $script} msg]
    return [list $rc $msg]
}

# eq. 8

# 3.0 x 8.617333262e-5 / (2 x 300.15 x 2.0e-4 x (5.0e-4 + 1.0e-3))
# = 2.5851999786e-4 / 1.8009e-4 = 1.4355045
test sizing-1.1 {eq. 8 gives R3/R1 = (eta - m) (k/q) / (2 Tr b (K1 + K3)) at one point} -body {
    sizing::near [size::eq8 3.0 2.0e-4 5.0e-4 1.0e-3] 1.4355045 1e-6
} -result ok

test sizing-1.2 {eq. 8 refuses K1 + K3 of zero and below} -body {
    list [sizing::refused {size::eq8 3.0 2.0e-4 -1.0e-3 1.0e-3}] \
         [sizing::refused {size::eq8 3.0 2.0e-4 -1.5e-3 1.0e-3}]
} -match glob -result {{1 {eq. 8: K1 + K3 = * leaves no T^2 term*}} {1 {eq. 8: K1 + K3 = -0.0005 leaves no T^2 term*}}}

test sizing-1.3 {eq. 8 refuses a Delta V_EB that falls with temperature, or is flat} -body {
    list [sizing::refused {size::eq8 3.0 -2.0e-4 5.0e-4 1.0e-3}] \
         [sizing::refused {size::eq8 3.0 0.0 5.0e-4 1.0e-3}]
} -match glob -result {{1 {eq. 8: Delta V_EB falls with temperature (-2.0e-4 V/K)}} {1 {eq. 8: Delta V_EB falls with temperature (0.0 V/K)}}}

# eta - m of zero leaves no curvature to cancel, and a negative one
# asks for a negative R3
test sizing-1.4 {eq. 8 refuses eta - m of zero and below} -body {
    list [lindex [sizing::refused {size::eq8 0.0 2.0e-4 5.0e-4 1.0e-3}] 0] \
         [lindex [sizing::refused {size::eq8 -3.0 2.0e-4 5.0e-4 1.0e-3}] 0]
} -result {1 1}

# eq. 11 and the whole-finger ratios

# ln P = 1.5e-3 / 2 / (1.1 x 8.617333262e-5) = 7.9121714, P = 2730.313
test sizing-2.1 {eq. 11 gives the PTAT product exp(-slope / 2 / (eta k/q)) at one point} -body {
    sizing::near [size::eq11 -1.5e-3 1.1] 2730.313 1e-6
} -result ok

test sizing-2.2 {eq. 11 refuses an eta of zero and below} -body {
    list [sizing::refused {size::eq11 -1.5e-3 0.0}] [sizing::refused {size::eq11 -1.5e-3 -1.1}]
} -match glob -result {{1 {eq. 11: eta 0.0 is not positive}} {1 {eq. 11: eta -1.1 is not positive}}}

test sizing-2.3 {eq. 11 refuses a V_CTAT that rises with temperature, or is flat} -body {
    list [sizing::refused {size::eq11 1.5e-3 1.1}] [sizing::refused {size::eq11 0.0 1.1}]
} -match glob -result {{1 {eq. 11: V_CTAT/2 rises with temperature (1.5e-3 V/K)*}} {1 {eq. 11: V_CTAT/2 rises*}}}

# 1:10 three times is exact with 33 fingers. whole f2 up to 24 over f1 = 1
# with fewer fingers would need f2 + f2' + f2'' < 30 at a product of 1000,
# and the mean of three numbers whose product is 1000 is 10 at least
test sizing-2.4 {the product 1000 takes three stages of 1:10} -body {
    set r [size::ratios 1000]
    list [dict get $r stages] [sizing::near [dict get $r product] 1000.0]
} -result {{{1 10} {1 10} {1 10}} ok}

# the resistor fits

test sizing-3.1 {tc_fit gives K and R0 back from R(T) = R0 (1 + K (T - 27))} -body {
    set values {}
    foreach t $size::temps { lappend values [expr {12345.0 * (1.0 - 1.5e-3 * ($t - 27))}] }
    set fit [size::tc_fit $size::temps $values]
    list [sizing::near [dict get $fit k] -1.5e-3] [sizing::near [dict get $fit r0] 12345.0] \
         [expr {[dict get $fit residual] < 1e-12}]
} -result {ok ok 1}

# the sweep runs -40 to 85 C by 5, 26 points about 22.5 C, with
# mean (T - 22.5)^2 = 25 (26^2 - 1) / 12 = 1406.25. the odd moments are
# zero, so the line through the card's parabola has the card's slope at
# 22.5 C: 0.514e-3 + 2 x 1.22e-6 x (22.5 - 30) = 4.957e-4 /K. at 27 C the
# line reads 1 + 0.514e-3 x (-7.5) + 1.22e-6 x (56.25 + 1406.25)
# + 4.5 x 4.957e-4 = 1.0001599, so K = 4.957e-4 / 1.0001599
test sizing-3.2 {card_k of res_high_po is the least-squares slope of its card, by hand} -body {
    sizing::near [size::card_k res_high_po] [expr {4.957e-4 / 1.0001599}] 1e-12
} -result ok

test sizing-3.3 {card_k refuses a kind with no card} -body {
    sizing::refused {size::card_k res_generic_nd}
} -result {1 {no card coefficients for res_generic_nd}}

# the 10 % stop

test sizing-4.1 {a positive card: 9.9 % above and below pass, 10.1 % above and below stop} -body {
    set out {}
    foreach {k_fit off} {1.099e-3 0.099 0.901e-3 -0.099} {
        lappend out [sizing::near [size::card_check res_generic_pd $k_fit 1.0e-3] $off 1e-9]
    }
    foreach k_fit {1.101e-3 0.899e-3} {
        lappend out [sizing::refused {size::card_check res_generic_pd $k_fit 1.0e-3}]
    }
    set out
} -result {ok ok {1 {res_generic_pd: fitted 0.001101 /K departs from the card's 0.001 /K by +10.1 %, past 10 %}} {1 {res_generic_pd: fitted 0.000899 /K departs from the card's 0.001 /K by -10.1 %, past 10 %}}}

# off = (k_fit - k_card) / |k_card|: -2.198e-3 lies 9.9 % below -2e-3
test sizing-4.2 {a negative card: 9.9 % above and below pass, 10.1 % above and below stop} -body {
    set out {}
    foreach {k_fit off} {-1.802e-3 0.099 -2.198e-3 -0.099} {
        lappend out [sizing::near [size::card_check res_xhigh_po $k_fit -2.0e-3] $off 1e-9]
    }
    foreach k_fit {-1.798e-3 -2.202e-3} {
        lappend out [sizing::refused {size::card_check res_xhigh_po $k_fit -2.0e-3}]
    }
    set out
} -result {ok ok {1 {res_xhigh_po: fitted -0.001798 /K departs from the card's -0.002 /K by +10.1 %, past 10 %}} {1 {res_xhigh_po: fitted -0.002202 /K departs from the card's -0.002 /K by -10.1 %, past 10 %}}}

# the supply current

# the plan's branches sum to 1 + 1 + 1 + 1 + 4 x 0.5 + 0.25 = 6.25 units,
# so the limit falls at 1.6 uA / 6.25 = 256 nA a unit
set sizing::branches {q1 1 q2 1 amp_a 1 amp_b 1 divider 0.5 buffer 0.5 ptat1 0.5 ptat2 0.5 ptat3 0.25}

test sizing-5.1 {255.9 nA a unit sums to 1.599375 uA and passes} -body {
    sizing::near [size::current_sum 255.9e-9 $sizing::branches] 1.599375e-6
} -result ok

test sizing-5.2 {256.1 nA a unit sums to 1.600625 uA and stops} -body {
    sizing::refused {size::current_sum 256.1e-9 $sizing::branches}
} -result {1 {supply current 1.601 uA of the planned branches is past 1.60 uA}}

# the worse and the best

test sizing-6.1 {worst picks the worse of two extremes in both orders} -body {
    list [size::worst {r1low_r3high 41.7 r1high_r3low 28.3}] [size::worst {r1high_r3low 28.3 r1low_r3high 41.7}]
} -result {{r1low_r3high 41.7} {r1low_r3high 41.7}}

test sizing-6.2 {best_code picks the lower of two codes in both orders} -body {
    list [size::best_code {30.0 12.5}] [size::best_code {12.5 30.0}]
} -result {{1 12.5} {0 12.5}}

# reading ngspice output

test sizing-7.1 {a good two-temperature output reads as its numbers} -body {
    set t [size::table [size::slurp [file join $sizing::cases table_good.out]] {r_high r_xhigh} {-40 85}]
    list [dict keys $t] [dict get $t -40.0] [dict get $t 85.0]
} -result {{-40.0 85.0} {r_high 43210.0 r_xhigh 368577.96084} {r_high 45890.0 r_xhigh 368592.21577}}

test sizing-7.2 {no text fails} -body {
    sizing::refused {size::table "" {r_high r_xhigh} {-40 85}}
} -result {1 {ngspice output: no 'temp' line}}

test sizing-7.3 {an output file that is not there fails in slurp} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases no_such.out]] {r_high r_xhigh} {-40 85}}
} -match glob -result {1 {couldn't open *no_such.out*}}

test sizing-7.4 {an output with no temperature line fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_empty.out]] {r_high r_xhigh} {-40 85}}
} -result {1 {ngspice output: no 'temp' line}}

test sizing-7.5 {temperature lines with no values fail} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_no_values.out]] {r_high r_xhigh} {-40 85}}
} -result {1 {ngspice output: no r_high at -40.0 C}}

test sizing-7.6 {a garbled temperature fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_garbled_temp.out]] {r_high r_xhigh} {-40}}
} -result {1 {ngspice output: garbled temperature '-4O'}}

test sizing-7.7 {a garbled value fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_garbled_value.out]] {r_high r_xhigh} {-40}}
} -result {1 {ngspice output: garbled value '3.68577960.84e+05' of r_xhigh at -40.0 C}}

test sizing-7.8 {a run cut short before its last value fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_cut.out]] {r_high r_xhigh} {-40 85}}
} -result {1 {ngspice output: no r_xhigh at 85.0 C}}

test sizing-7.9 {a temperature missing from the list fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_good.out]] {r_high r_xhigh} {-40 27 85}}
} -result {1 {ngspice output: no data at 27 C}}

test sizing-7.10 {a value nan fails} -body {
    sizing::refused {size::table [size::slurp [file join $sizing::cases table_nan.out]] {r_high r_xhigh} {-40}}
} -result {1 {ngspice output: garbled value 'nan' of r_xhigh at -40.0 C}}

# r_high read 43.21 and then 41.00 kOhm at -40 C
test sizing-7.11 {a name printed twice at one temperature fails} -body {
    lindex [sizing::refused {size::table [size::slurp [file join $sizing::cases table_twice.out]] {r_high r_xhigh} {-40}}] 0
} -result 1

# the bandgap fits

# V_BG 1.2 V, V_EB(Tr) 0.62 V, eta - m 3.2
test sizing-8.1 {eq1_fit gives V_BG and eta - m back from eq. 1} -body {
    set b [expr {(0.62 - 1.2) / $sizing::tr}]
    set veb {}
    foreach t $size::temps {
        set tk [expr {$t + 273.15}]
        lappend veb [expr {1.2 + $b * $tk - 3.2 * $sizing::kq * $tk * log($tk / $sizing::tr)}]
    }
    set fit [size::eq1_fit $size::temps $veb]
    list [sizing::near [dict get $fit vbg] 1.2 1e-6] [sizing::near [dict get $fit eta_m] 3.2 1e-6] \
         [sizing::near [dict get $fit veb_tr] 0.62 1e-6]
} -result {ok ok ok}

# eta 1.08, offset -1.5 mV, pair 1:10
test sizing-8.2 {eq4_fit gives eta and the offset back from eq. 4} -body {
    set vptat {}
    foreach t $size::temps {
        lappend vptat [expr {1.08 * $sizing::kq * ($t + 273.15) * log(10.0) - 1.5e-3}]
    }
    set fit [size::eq4_fit $size::temps $vptat 10.0]
    list [sizing::near [dict get $fit eta] 1.08 1e-6] [sizing::near [dict get $fit offset] -1.5e-3 1e-6]
} -result {ok ok}

test sizing-8.3 {eq4_fit refuses a pair ratio of 1} -body {
    sizing::refused {size::eq4_fit $size::temps $size::temps 1.0}
} -result {1 {eq. 4: the pair's ratio 1.0 is not above 1}}

# (1.203 - 1.197) / (1.2 x 125) = 0.006 / 150 = 40 ppm/C
test sizing-8.4 {box of a four-point curve about 1.2 V over 125 C} -body {
    sizing::near [size::box {1.2 1.203 1.197 1.2} 125.0] 40.0
} -result ok

# v = 0.7 - 2.0e-3 t + 4.0e-6 t^2: slope -2.0e-3 + 2 x 4.0e-6 x 27 = -1.784e-3
test sizing-8.5 {slope_at_t0 of a parabola is its slope at 27 C} -body {
    set values [lmap t $size::temps {expr {0.7 - 2.0e-3 * $t + 4.0e-6 * $t * $t}}]
    sizing::near [size::slope_at_t0 $size::temps $values] -1.784e-3
} -result ok

# the res_xhigh_po stop

# logical lines of a kit file
proc sizing::logical {file} {
    set out {}
    foreach line [split [size::slurp $file] \n] {
        if {[string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { error "$file opens with a continued line" }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# tc1, tc2 and tnom or tref of a .model line, inside a subckt or at the top
proc sizing::model {lines name {subckt ""}} {
    set in [expr {$subckt eq ""}]
    foreach line $lines {
        if {$subckt ne "" && [regexp "^\\.subckt\\s+$subckt\\s" $line]} { set in 1 }
        if {$subckt ne "" && [regexp "^\\.ends\\M" $line]} { set in 0 }
        if {!$in || ![regexp "^\\.model\\s+$name\\s+r\\s" $line]} continue
        set out {}
        foreach key {tc1 tc2 tnom tref} {
            if {[regexp "\\m$key\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $line -> value]} { dict set out $key $value }
        }
        return $out
    }
    error "no .model $name in the kit's resistor models"
}

proc sizing::param {lines name} {
    foreach line $lines {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value]} { return $value }
    }
    error "no .param $name in the kit's resistor models"
}

# {name} of a .param, or a number
proc sizing::value {lines text} {
    if {[regexp {^\{(\w+)\}$} $text -> name]} { set text [sizing::param $lines $name] }
    if {![string is double -strict $text]} { error "'$text' is not a number" }
    return $text
}

# the card table against the kit, kind by kind
proc sizing::kit_card {} {
    set lines [sizing::logical [file join $sizing::models models_resistors.spice]]
    set high [sizing::model $lines rbody_model sky130_fd_pr__res_high_po]
    set pd [sizing::model $lines rpdiff]
    set xhigh [sizing::model $lines resbody sky130_fd_pr__res_xhigh_po]
    # res_xhigh_po's tc1 is -a - b x the sheet resistance, at its nominal value
    if {![regexp {^\{(-[0-9.]+e-[0-9]+)-([0-9.]+e-[0-9]+)\*sw_sky130_fd_pr__res_xhigh_po_rs\}$} [dict get $xhigh tc1] -> a b]} {
        error "res_xhigh_po's resbody tc1 has an unread form: [dict get $xhigh tc1]"
    }
    set nominal [sizing::logical [file join $sizing::models parameters_res_nom.spice]]
    if {![regexp {^\{([0-9.]+)\+corner_factor\*0\.0\}$} [sizing::param $nominal sw_sky130_fd_pr__res_xhigh_po_rs] -> sheet]} {
        error "the nominal sheet resistance of res_xhigh_po has an unread form"
    }
    return [dict create \
        res_high_po [list [sizing::value $lines [dict get $high tc1]] [sizing::value $lines [dict get $high tc2]] [dict get $high tnom]] \
        res_generic_pd [list [sizing::value $lines [dict get $pd tc1]] [sizing::value $lines [dict get $pd tc2]] [dict get $pd tref]] \
        res_xhigh_po [list [expr {$a - $b * $sheet}] [dict get $xhigh tc2] [dict get $xhigh tnom]]]
}

# the unit's deck, filled
proc sizing::xhigh_deck {} {
    return [size::fill [size::slurp [file join $sizing::cases xhigh_tc.sp]] \
        [dict create header [size::header tt nom] loop [size::temp_loop "  let r_xhigh = 0.1 / -i(vr)\n  print r_xhigh"]]]
}

# this file's run read R(27 C) 368.58 kOhm and a fitted -2.2e-7 /K, the
# heads' share only, against the card's -2.486e-3 /K (+100.0 %)
test sizing-9.1 {ngspice on one res_xhigh_po_0p35 unit at tt departs from the card, and card_check stops} -body {
    set table [size::table [size::ngspice xhigh_tc [sizing::xhigh_deck]] r_xhigh $size::temps]
    set fit [size::tc_fit $size::temps [size::column $table r_xhigh]]
    set card [size::card_k res_xhigh_po]
    puts [format "res_xhigh_po_0p35, l 50 um, at tt: R(27 C) %.2f kOhm, fitted %+.4e /K (residual %.1f ppm), card %+.4e /K" \
        [expr {[dict get $fit r0] / 1e3}] [dict get $fit k] [expr {[dict get $fit residual] * 1e6}] $card]
    sizing::refused {size::card_check res_xhigh_po [dict get $fit k] $card}
} -match glob -result {1 {res_xhigh_po: fitted * /K departs from the card's -0.002486 /K by +*, past 10 %}}

test sizing-9.2 {the card table in lib.tcl holds the kit's tc1, tc2 and tnom of the three bodies} -body {
    set kit [sizing::kit_card]
    set out {}
    foreach kind {res_high_po res_generic_pd res_xhigh_po} {
        lassign [dict get $kit $kind] tc1 tc2 tnom
        set card [dict get $size::card $kind]
        if {[sizing::near $tc1 [dict get $card tc1] 1e-12] ne "ok" || [sizing::near $tc2 [dict get $card tc2] 1e-12] ne "ok"
            || $tnom != [dict get $card tnom]} {
            lappend out "$kind: kit tc1 $tc1 tc2 $tc2 tnom $tnom, card $card"
        }
    }
    set out
} -result {}

# no run, no table

test sizing-9.3 {a deck that ngspice stops on (an unknown cell) fails the run} -body {
    sizing::refused {size::ngspice xhigh_bad_cell [string map {res_xhigh_po_0p35 res_no_such} [sizing::xhigh_deck]]}
} -match glob -result {1 {ngspice exited with 1 on xhigh_bad_cell: Error: unknown subckt*}}

test sizing-9.4 {a made-up command name in place of ngspice fails the run} -body {
    sizing::refused {size::ngspice xhigh_no_tool [sizing::xhigh_deck] no_such_ngspice}
} -match glob -result {1 {ngspice could not be run as 'no_such_ngspice'*}}

test sizing-9.5 {a command killed by a signal fails the run} -setup {
    set crash [file join $size::scratch crash.sh]
    file mkdir $size::scratch
    size::spit $crash "#!/bin/sh\nkill -9 \$\$\n"
    file attributes $crash -permissions 0755
} -body {
    lindex [sizing::refused {size::ngspice xhigh_crash [sizing::xhigh_deck] $crash}] 0
} -result 1

# deck templates

test sizing-10.1 {an unfilled @field@ fails} -body {
    sizing::refused {size::fill [size::slurp [file join $sizing::root sizing res_tc.sp]] {header * units *}}
} -result {1 {deck template: field @rs0@ is not filled}}

test sizing-10.2 {a filled template keeps no @field@} -body {
    regexp {@\w+@} [size::fill [size::slurp [file join $sizing::root sizing res_tc.sp]] {header * units * rs0 * loop *}]
} -result 0

# the script

test sizing-11.1 {size.tcl loads with the files of this tree, benches/pd_rs0.tcl among them} -setup {
    set child [interp create]
} -body {
    $child eval [list source [file join $sizing::root sizing size.tcl]]
    $child eval {info commands ::size::main}
} -cleanup {
    interp delete $child
} -result ::size::main

# refusals of the edges

# 24:1 cubed is 13824, the largest product of whole fingers up to 2:24;
# 13000 is nearest 24 x 23 x 24 = 13248 (ln error 0.019, against 0.062)
test sizing-12.1 {ratios refuse a product past what whole fingers reach} -body {
    list [lindex [sizing::refused {size::ratios 1e6}] 0] [lindex [sizing::refused {size::ratios 1.01}] 0] \
        [format %.0f [dict get [size::ratios 13000] product]]
} -result {1 1 13248}

test sizing-12.2 {box refuses a curve whose mean is zero or below, and no curve} -body {
    list [lindex [sizing::refused {size::box {-1 1} 125.0}] 0] [lindex [sizing::refused {size::box {-2 -1} 125.0}] 0] \
        [lindex [sizing::refused {size::box {} 125.0}] 0]
} -result {1 1 1}

test sizing-12.3 {worst refuses a name without its value, best_code no code} -body {
    list [lindex [sizing::refused {size::worst {a 5 b}}] 0] [lindex [sizing::refused {size::best_code {}}] 0]
} -result {1 1}

test sizing-12.4 {current_sum refuses a negative share or unit} -body {
    list [lindex [sizing::refused {size::current_sum 100e-9 {a 1 b -5}}] 0] \
        [lindex [sizing::refused {size::current_sum -100e-9 {a 1}}] 0]
} -result {1 1}

test sizing-12.5 {header refuses a resistor corner the kit has no file for} -body {
    sizing::refused {size::header tt nokit}
} -result {1 {resistor corner nokit is not one of nom, high, low}}

test sizing-12.6 {fill refuses an unfilled field in capitals or with a dash} -body {
    list [lindex [sizing::refused {size::fill "a @Header@ b" {}}] 0] [lindex [sizing::refused {size::fill "a @x-y@ b" {}}] 0]
} -result {1 1}

cleanupTests
