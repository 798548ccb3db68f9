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

# 10 x 10 x 10 = 1000, ln error 0 and spread 0. a spread of 0 in the
# group of ln error under 0.0025 needs p^3 within 0.25 % of 1000, and
# 9^3 = 729, 11^3 = 1331
test sizing-2.4 {the product 1000 takes three stages of 1:10} -body {
    set r [size::ratios 1000 1 24]
    list [dict get $r stages] [sizing::near [dict get $r product] 1000.0]
} -result {{{1 10} {1 10} {1 10}} ok}

# 24^3 = 13824 and 13824 x 1.1 = 15206.4; 2^3 = 8 and 8 / 1.1 = 7.2727.
# over a small side of 4 to 16: 16^3 / 4^3 = 64 and 64 x 1.1 = 70.4
test sizing-2.5 {ratios stop past 10 % of the product at both ends} -body {
    list [format %.0f [dict get [size::ratios 15200 1 24] product]] [lindex [sizing::refused {size::ratios 15210 1 24}] 0] \
        [format %.0f [dict get [size::ratios 7.28 1 24] product]] [lindex [sizing::refused {size::ratios 7.27 1 24}] 0] \
        [format %.0f [dict get [size::ratios 70.39 4 16] product]] [sizing::refused {size::ratios 70.41 4 16}]
} -result {13824 1 8 1 64 {1 {eq. 11: whole fingers over 4:4:4 up to 16 reach 64, not the product 70.41}}}

# 1000 e^0.0024 = 1002.403, 1000 e^0.0026 = 1002.603. at 1002.403, 10^3 is
# ln 0.0024 off (group round(0.0024 / 0.005) = 0) and 7 x 11 x 13 = 1001 is
# 0.0014 off (group 0): spread 0 against 6 takes 10^3. at 1002.603, 10^3 is
# 0.0026 off (group 1) and 1001 is 0.0016 off (group 0). no other triple
# of sides 2 to 24 lies from 1000.1 to 1005.1 (1002 = 2 x 3 x 167,
# 1003 = 17 x 59, 1004 = 4 x 251, 1005 = 3 x 5 x 67)
test sizing-2.6 {the more even stages win inside the group of ln error under 0.0025, the nearer just past it} -body {
    list [dict get [size::ratios 1002.403 1 24] stages] [dict get [size::ratios 1002.603 1 24] stages]
} -result {{{1 10} {1 10} {1 10}} {{1 7} {1 11} {1 13}}}

# 3 x 13 x 17 = 663 (size 33) and 5 x 7 x 19 = 665 (size 31), both of
# spread 14. at 663.5 they lie ln 0.00075 and 0.00226 off, both group 0,
# and the fewer fingers win though 663 is nearer and found first; at 662.5
# 665 lies 0.00377 off (group 1). nothing else lies from 661.8 to 665.2
test sizing-2.7 {the fewer fingers win at one group and spread, the group before them} -body {
    list [dict get [size::ratios 663.5 1 24] stages] [dict get [size::ratios 662.5 1 24] stages]
} -result {{{1 5} {1 7} {1 19}} {{1 3} {1 13} {1 17}}}

# 14 x 14 x 15 / 4^3 = 2940 / 64 = 45.9375, spread 1; 13 x 15 x 15 / 64 =
# 45.703 lies ln 0.0051 off and no spread of 0 is near (14^3 / 64 = 42.875)
test sizing-2.8 {the product 45.9375 over a small side of 4 takes 4:14, 4:14 and 4:15} -body {
    set r [size::ratios 45.9375 4 16]
    list [dict get $r stages] [sizing::near [dict get $r product] 45.9375]
} -result {{{4 14} {4 14} {4 15}} ok}

test sizing-2.9 {ratios refuse a small side that is not a whole number of at least 1} -body {
    list [sizing::refused {size::ratios 1000 1.5 24}] [sizing::refused {size::ratios 1000 0 24}]
} -result {{1 {eq. 11: the small side 1.5 is not a whole number of fingers}} {1 {eq. 11: the small side 0 is not a whole number of fingers}}}

# run in a child with a command limit: a large side that is no number
# compares as a string, and the loop over the sides would not end
test sizing-2.10 {ratios refuse a largest side not above the small side, and one that is no number} -setup {
    set child [interp create]
    $child eval [list source [file join $sizing::root sizing lib.tcl]]
    interp limit $child commands -value [expr {[$child eval info cmdcount] + 2000000}]
} -body {
    list [catch {$child eval {size::ratios 1000 4 4}} msg] $msg [catch {$child eval {size::ratios 1000 4 many}} msg] $msg
} -cleanup {
    interp delete $child
} -match glob -result {1 {eq. 11: *} 1 {eq. 11: *}}

test sizing-2.11 {before takes the lesser key in both orders, and neither of two equal keys} -body {
    list [size::before {0 14 31} {0 14 33}] [size::before {0 14 33} {0 14 31}] \
        [size::before {0 6 31} {1 0 30}] [size::before {1 0 30} {0 6 31}] [size::before {0 1 43} {0 1 43}]
} -result {1 0 1 0 0}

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

# 24^3 = 13824 is the largest product of sides 2 to 24 over 1, and
# 1e6 / 13824 = 72.3; 2^3 = 8 the least, and 8 / 1.01 = 7.92. near 13000,
# 23 x 24 x 24 = 13248 lies ln 0.0189 off (group 4), 23 x 23 x 24 = 12696
# and 22 x 24 x 24 = 12672 lie 0.0237 and 0.0256 off (group 5), and
# 24^3 0.0615 off (group 12), so the old answer holds by the group
test sizing-12.1 {ratios refuse a product past what whole fingers reach} -body {
    list [lindex [sizing::refused {size::ratios 1e6 1 24}] 0] [lindex [sizing::refused {size::ratios 1.01 1 24}] 0] \
        [format %.0f [dict get [size::ratios 13000 1 24] product]]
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

# VREF at t0

# eta k/q = 1.1 x 8.617333262e-5 = 9.4790666e-5 V/K, ln P = 0.9e-3 / 2 /
# 9.4790666e-5 = 4.7473029, VREF = 0.9 / 2 + 4.7473029 x (9.4790666e-5 x
# 300.15 + 0.02) = 0.45 + 4.7473029 x 0.04845142 = 0.6800136
test sizing-13.1 {vref_at_t0 gives ln P and VREF of a 0.9 V tap falling 0.9 mV/K at one point} -body {
    set r [size::vref_at_t0 0.9 -0.9e-3 1.1 0.02]
    list [sizing::near [dict get $r lnp] 4.7473029 1e-7] [sizing::near [dict get $r vref] 0.6800136 1e-7]
} -result {ok ok}

# 1e-12 / 2 / 9.4790666e-5 = 5.2748e-9
test sizing-13.2 {vref_at_t0 stops at ln P of 0 and above a rising tap, and passes a tap falling 1e-12 V/K} -body {
    list [sizing::refused {size::vref_at_t0 0.9 0.0 1.1 0.02}] [lindex [sizing::refused {size::vref_at_t0 0.9 1e-12 1.1 0.02}] 0] \
        [sizing::near [dict get [size::vref_at_t0 0.9 -1e-12 1.1 0.02] lnp] 5.2748e-9 1e-4]
} -result {{1 {eq. 11: V_CTAT/2 rises with temperature (0.0 V/K), no PTAT product cancels it}} 1 ok}

# a negative eta over a rising tap gives a positive ln P
test sizing-13.3 {vref_at_t0 refuses an eta of zero and below} -body {
    list [sizing::refused {size::vref_at_t0 0.9 -0.9e-3 0.0 0.02}] [sizing::refused {size::vref_at_t0 0.9 0.9e-3 -1.1 0.02}]
} -match glob -result {{1 {*eta*}} {1 {*eta*}}}

# the tap fraction for a VREF target

# veb1 = 0.63 - 2.0e-3 (t - 27) and vr3 = 0.3 + 1.2e-3 (t - 27), straight
# lines the quadratic fit holds, eta 1.1 and v0 10 mV. with G = 300.15 +
# 0.01 / 9.4790666e-5 = 405.64562 K, VREF(f) = (0.63 + 0.3 f) / 2 +
# (2.0e-3 - 1.2e-3 f) G / 2 = 0.72064562 - 0.09338737 f, and the flat tap
# is at f = 2.0e-3 / 1.2e-3, so hi = 0.9 x 1.6667 = 1.5
set sizing::veb1 [lmap t $size::temps {expr {0.63 - 2.0e-3 * ($t - 27)}}]
set sizing::vr3 [lmap t $size::temps {expr {0.3 + 1.2e-3 * ($t - 27)}}]

proc sizing::fraction {target lo {vr3 {}}} {
    if {$vr3 eq ""} { set vr3 $sizing::vr3 }
    return [size::target_fraction $size::temps $sizing::veb1 $vr3 $target 1.1 0.01 $lo]
}

# (0.72064562 - 0.60) / 0.09338737 = 1.2918837
test sizing-14.1 {target_fraction gives the fraction of a 0.60 V target at one point} -body {
    sizing::near [sizing::fraction 0.60 0.2] 1.2918837 1e-7
} -result ok

# VREF(0.2) = 0.701968145 V, VREF(1.5) = 0.580564562 V; 1 uV inside
# moves f by 1e-6 / 0.09338737 = 1.0708e-5
test sizing-14.2 {target_fraction stops 1 uV outside either end of its bracket and passes 1 uV inside} -body {
    list [lindex [sizing::refused {sizing::fraction [expr {0.701968145 + 1e-6}] 0.2}] 0] \
        [sizing::near [sizing::fraction [expr {0.701968145 - 1e-6}] 0.2] [expr {0.2 + 1.0708e-5}] 1e-6] \
        [lindex [sizing::refused {sizing::fraction [expr {0.580564562 - 1e-6}] 0.2}] 0] \
        [sizing::near [sizing::fraction [expr {0.580564562 + 1e-6}] 0.2] [expr {1.5 - 1.0708e-5}] 1e-6]
} -result {1 ok 1 ok}

# (0.72064562 - 0.581) / 0.09338737 = 1.4953373
test sizing-14.3 {target_fraction stops on a lower end above hi = 1.5, and passes one below it} -body {
    list [sizing::refused {sizing::fraction 0.581 1.51}] [sizing::near [sizing::fraction 0.581 1.49] 1.4953373 1e-7]
} -result {{1 {VREF target: the tap is flat at a fraction of 1.67, below 1.51}} ok}

# a flat V_R3 reads a fitted slope of float noise, of either sign
test sizing-14.4 {target_fraction refuses a V_R3 that falls with temperature, or is flat} -body {
    list [sizing::refused {sizing::fraction 0.60 0.2 [lmap t $size::temps {expr {0.3 - 1.2e-3 * ($t - 27)}}]}] \
        [lindex [sizing::refused {sizing::fraction 0.60 0.2 [lmap t $size::temps {expr {0.3}}]}] 0]
} -match glob -result {{1 {VREF target: V_R3 does not rise with temperature (-0.00119999*)}} 1}

# with vr3 = 0.6 + 1.2e-3 (t - 27) VREF(f) = 0.72064562 + 0.05661263 f
# rises, 0.7320 V at 0.2 and 0.8056 V at 1.5
test sizing-14.5 {target_fraction refuses a VREF that rises with the fraction, for a target between its ends} -body {
    sizing::refused {sizing::fraction 0.75 0.2 [lmap t $size::temps {expr {0.6 + 1.2e-3 * ($t - 27)}}]}
} -result {1 {VREF target 0.7500 V lies outside 0.7320 to 0.8056 V of the tap fractions 0.2 to 1.5}}

# value at t0 of a quadratic fit

# v = 0.7 - 2.0e-3 t + 4.0e-6 t^2 at 27 C: 0.7 - 0.054 + 0.002916 = 0.648916
test sizing-15.1 {quadratic_at_t0 of a parabola is its value at 27 C} -body {
    sizing::near [size::quadratic_at_t0 $size::temps [lmap t $size::temps {expr {0.7 - 2.0e-3 * $t + 4.0e-6 * $t * $t}}]] 0.648916
} -result ok

test sizing-15.2 {quadratic_at_t0 refuses values of another length than the temperatures, and two points} -body {
    list [lindex [sizing::refused {size::quadratic_at_t0 $size::temps {1 2 3}}] 0] [sizing::refused {size::quadratic_at_t0 {-40 85} {1 2}}]
} -result {1 {1 {least squares: 2 points for 3 coefficients}}}

# the correction step

# 4.75 - 1.0e-4 / (1.1 x 8.617333262e-5) = 4.75 - 1.0549562 = 3.6950438,
# and with the slope falling 4.75 + 1.0549562 = 5.8049562
test sizing-16.1 {correct takes slope / (eta k/q) from ln P at one point, for a rising and a falling VREF} -body {
    list [sizing::near [size::correct 4.75 1.0e-4 1.1] 3.6950438 1e-7] [sizing::near [size::correct 4.75 -1.0e-4 1.1] 5.8049562 1e-7]
} -result {ok ok}

# at ln P 1 and eta 1 a slope of k/q asks for ln P 0
test sizing-16.2 {correct stops at ln P of 0 and below, and passes 1e-6 above it} -body {
    list [lindex [sizing::refused {size::correct 1.0 $sizing::kq 1.0}] 0] \
        [sizing::near [size::correct 1.0 [expr {$sizing::kq * (1 - 1e-6)}] 1.0] 1e-6 1e-6] \
        [lindex [sizing::refused {size::correct 1.0 [expr {$sizing::kq * (1 + 1e-6)}] 1.0}] 0]
} -result {1 ok 1}

test sizing-16.3 {correct refuses an eta of zero and below} -body {
    list [sizing::refused {size::correct 4.75 1.0e-4 0.0}] [sizing::refused {size::correct 4.75 1.0e-4 -1.1}]
} -result {{1 {correction: eta 0.0 is not positive}} {1 {correction: eta -1.1 is not positive}}}

# a VREF of slope -0.9e-3 / 2 + ln P eta k/q over any ln P: one step
# lands on eq. 11's ln P of the tap, 4.7473029 (case 13.1)
test sizing-16.4 {one correction from ln P 3 and from ln P 6 lands on the ln P of vref_at_t0} -body {
    set ek [expr {1.1 * $sizing::kq}]
    lmap lnp {3.0 6.0} {sizing::near [size::correct $lnp [expr {-0.9e-3 / 2 + $lnp * $ek}] 1.1] 4.7473029 1e-7}
} -result {ok ok}

# the vref window of the limits file

test sizing-17.1 {vref_window reads 0.55 and 0.70 V from the locked limits file} -body {
    size::vref_window [file join $sizing::root signoff bandgap.limits.toml]
} -result {0.55 0.70}

test sizing-17.2 {a limits file with no vref row fails} -body {
    sizing::refused {size::vref_window [file join $sizing::cases limits_no_vref.toml]}
} -match glob -result {1 {*limits_no_vref.toml: 0 vref rows, not 1}}

# the divider row after it holds a max of 3
test sizing-17.3 {a vref row with no max fails, and takes no other row's max} -body {
    sizing::refused {size::vref_window [file join $sizing::cases limits_no_max.toml]}
} -match glob -result {1 {*limits_no_max.toml: the vref row has no max}}

test sizing-17.4 {a vref row whose min is no number fails} -body {
    sizing::refused {size::vref_window [file join $sizing::cases limits_garbled_min.toml]}
} -match glob -result {1 {*limits_garbled_min.toml: the vref row's min '0.5S' is no number}}

test sizing-17.5 {a limits file that is not there fails} -body {
    sizing::refused {size::vref_window [file join $sizing::cases no_such.toml]}
} -match glob -result {1 {couldn't open *no_such.toml*}}

# the procs of size.tcl, in a child

proc sizing::child {} {
    set child [interp create]
    $child eval [list source [file join $sizing::root sizing size.tcl]]
    return $child
}

test sizing-18.1 {drawable_fingers is the top of diff_pair's fingers_b range} -setup {
    set child [sizing::child]
} -body {
    set range [lindex [lsearch -inline -index 0 $doric::diff_pair_spec::spec fingers_b] 2]
    list [$child eval size::drawable_fingers] [lindex $range 1]
} -cleanup {
    interp delete $child
} -result {16 16}

# the library's diff_pair.tcl with its fingers_b line taken out, in a root of its own
test sizing-18.2 {drawable_fingers fails on a diff_pair.tcl with no fingers_b range} -setup {
    set child [sizing::child]
    set lines [split [size::slurp [file join $sizing::root doric diff_pair.tcl]] \n]
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\{fingers_b\s}]
    if {[llength $kept] != [llength $lines] - 1} { error "diff_pair.tcl holds [expr {[llength $lines] - [llength $kept]}] fingers_b lines, not 1" }
    set root [file join [file normalize $doric::build] no_fingers_b]
    file mkdir [file join $root doric]
    size::spit [file join $root doric diff_pair.tcl] [join $kept \n]
    $child eval [list set size::root $root]
} -body {
    list [catch {$child eval size::drawable_fingers} msg] $msg
} -cleanup {
    interp delete $child
} -result {1 {doric/diff_pair.tcl: no fingers_b range in its parameter table}}

test sizing-18.3 {branch_currents adds a tail of the same share after each tailed branch} -setup {
    set child [sizing::child]
} -body {
    $child eval {
        set size::branches {q1 1 amp 0.5 buffer 0.25 ptat3 0.5}
        set size::tailed {buffer amp}
        size::branch_currents
    }
} -cleanup {
    interp delete $child
} -result {q1 1 amp 0.5 amp_tail 0.5 buffer 0.25 buffer_tail 0.25 ptat3 0.5}

# 1, 0.5 and 0.25 of 4 fingers are 4, 2 and 1; 0.25 of 2 and of 6 are 0.5 and 1.5
test sizing-18.4 {mirror_fingers gives whole fingers of each share, and stops on a share that gives none} -setup {
    set child [sizing::child]
} -body {
    $child eval {
        set size::branches {q1 1 amp 0.5 ptat3 0.25}
        list [size::mirror_fingers 4] [catch {size::mirror_fingers 2} msg] $msg [catch {size::mirror_fingers 6}]
    }
} -cleanup {
    interp delete $child
} -result {{q1 4 amp 2 ptat3 1} 1 {mirror branch ptat3: 0.25 of 2 fingers is no whole number of at least 1} 1}

# 14 x 14 x 15 / 4^3 = 2940 / 64 = 45.9375; 7 x 9 x 15 / 2^3 = 945 / 8 = 118.125
test sizing-18.5 {stage_product of three stages, in two orders, and of the stages of ratios} -setup {
    set child [sizing::child]
} -body {
    list [sizing::near [$child eval {size::stage_product {{4 14} {4 14} {4 15}}}] 45.9375] \
        [sizing::near [$child eval {size::stage_product {{2 7} {2 9} {2 15}}}] 118.125] \
        [sizing::near [$child eval {size::stage_product {{2 15} {2 9} {2 7}}}] 118.125] \
        [$child eval {
            set r [size::ratios 663.5 1 24]
            expr {abs([size::stage_product [dict get $r stages]] / [dict get $r product] - 1) < 1e-12}
        }]
} -cleanup {
    interp delete $child
} -result {ok ok ok 1}

# the sweep data of the schematic runs

test sizing-19.1 {sweep_data reads wrdata's x y pairs into rows by temperature} -body {
    size::sweep_data "-40 0.68 -40 0.50\n-35 0.681 -35 0.49\n" {vref vhalf} {-40 -35}
} -result {-40.0 {vref 0.68 vhalf 0.5} -35.0 {vref 0.681 vhalf 0.49}}

test sizing-19.2 {sweep_data refuses a short row, a garbled or nan number, a repeated temperature, scales that differ and a missing point} -body {
    list [sizing::refused {size::sweep_data "-40 0.68 -40\n" {vref vhalf} {-40}}] \
        [sizing::refused {size::sweep_data "-40 0.6x8 -40 0.5\n" {vref vhalf} {-40}}] \
        [sizing::refused {size::sweep_data "-40 nan -40 0.5\n" {vref vhalf} {-40}}] \
        [sizing::refused {size::sweep_data "-40 0.68 -40 0.5\n-40 0.68 -40 0.5\n" {vref vhalf} {-40}}] \
        [sizing::refused {size::sweep_data "-40 0.68 -35 0.5\n" {vref vhalf} {-40}}] \
        [sizing::refused {size::sweep_data "-40 0.68 -40 0.5\n" {vref vhalf} {-40 -35}}] \
        [sizing::refused {size::sweep_data "" {vref vhalf} {-40}}]
} -result {{1 {sweep data: a row of 3 numbers for 2 names}} {1 {sweep data: garbled number '0.6x8'}} {1 {sweep data: garbled number 'nan'}} {1 {sweep data: temperature -40.0 twice}} {1 {sweep data: the scales of one row differ (-35, -40)}} {1 {sweep data: 1 temperatures, not 2}} {1 {sweep data: 0 temperatures, not 1}}}

cleanupTests
