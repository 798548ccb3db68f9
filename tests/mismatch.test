namespace eval mismatch {
    variable root  $::dt::root
    variable cases [file join $root tests cases mismatch]
}

source [file join $mismatch::root sizing size.tcl]

set size::scratch [file normalize [file join $doric::build ngspice]]

proc mismatch::near {got want {rel 1e-9}} {
    if {![string is double -strict $got]} { return "not a number: $got" }
    set off [expr {abs($got - $want) / abs($want)}]
    if {$off <= $rel} { return ok }
    return [format "%.10g against %.10g by hand, %.2g relative past %.0e" $got $want $off $rel]
}

proc mismatch::refused {script} {
    set rc [catch {uplevel 1 $script} msg]
    return [list $rc $msg]
}

proc mismatch::sizes {} {
    set sizes {}
    source [file join $mismatch::root blocks bandgap sizes.tcl]
    return $sizes
}

proc mismatch::case {name} { return [size::slurp [file join $mismatch::cases $name]] }

# gains into VREF

# R3/R1 7.2790, V_R3 0.39731 V, N 8 at 27 C:
# VT = 8.617333262e-5 x 300.15 = 25.864926 mV, 1 / ln 8 = 0.48089835
# amp    = (7.2790 + 0.48089835) / 2 = 3.87994917
# mirror = (1 + 0.48089835) (0.39731 + 0.025864926) / 2
#        = 1.48089835 x 0.42317493 / 2 = 0.31333952 V a unit of e
# r1     = 0.42317493 / 2 = 0.21158746 V a unit of dR1 / R1
test mismatch-1.1 {the gain formulas at one point against a hand calculation} -body {
    set g [size::mismatch_gains {r3_over_r1 7.2790 v_r3 0.39731 n 8}]
    list [mismatch::near [dict get $g amp] 3.87994917 1e-7] [mismatch::near [dict get $g mirror] 0.31333952 1e-7] \
        [mismatch::near [dict get $g r1] 0.21158746 1e-7] [mismatch::near [dict get $g pnp] 3.87994917 1e-7] \
        [dict get $g ptat1] [dict get $g ptat2] [dict get $g ptat3] [dict get $g divider]
} -result {ok ok ok ok 1.0 1.0 1.0 1.0}

test mismatch-1.2 {the gains refuse a missing figure, N below 2 and an R3/R1 of zero} -body {
    list [mismatch::refused {size::mismatch_gains {r3_over_r1 7.2790 v_r3 0.39731}}] \
        [lindex [mismatch::refused {size::mismatch_gains {r3_over_r1 7.2790 v_r3 0.39731 n 1}}] 0] \
        [lindex [mismatch::refused {size::mismatch_gains {r3_over_r1 0 v_r3 0.39731 n 8}}] 0]
} -result {{1 {mismatch: the figures give no n}} 1 1}

# this file's run read 3.8647, 0.3126 and 0.2109 from the ideal core at the
# sizes of blocks/bandgap/sizes.tcl, 0.2 to 0.4 % under the hand figures
test mismatch-1.3 {the hand gains agree with the ideal core round the kit's PNPs and resistors within 3 %} -body {
    set run [size::mismatch_gain_check [mismatch::sizes]]
    lsort [dict keys $run]
} -result {amp mirror r1}

# the predicted sum

# the three largest terms at the given sizes of the run in doc/sizing.md:
# amp    0.4394 mV x 3.8799           = 1.70482806 mV
# mirror 0.3989 % x 0.31334 V         = 1.24991326 mV
# ptat1  1.0264 mV x 1                = 1.0264 mV
# 1.70482806^2 + 1.24991326^2 + 1.0264^2 = 2.90643871 + 1.56228316 + 1.05349696
#   = 5.52221883 mV^2, sqrt = 2.34994018 mV, / 0.63569 V = 0.369667633 %.
# the plain sum 3.98 mV, a term doubled (3.01 mV or more) or a square left
# out all fall far outside 1e-6
test mismatch-2.1 {the predicted sigma against a hand sum of the three largest terms} -body {
    set p [size::mismatch_predict {amp 0.4394e-3 mirror 0.3989e-2 ptat1 1.0264e-3} {amp 3.8799 mirror 0.31334 ptat1 1.0} 0.63569]
    list [mismatch::near [dict get $p sigma] 2.34994018e-3 1e-6] [mismatch::near [dict get $p ratio] 3.69667633e-3 1e-6] \
        [mismatch::near [dict get $p terms amp volts] 1.70482806e-3 1e-7] [mismatch::near [dict get $p terms mirror volts] 1.24991326e-3 1e-7]
} -result {ok ok ok ok}

test mismatch-2.2 {the prediction refuses a term without its gain, a negative sigma and a VREF of zero} -body {
    list [mismatch::refused {size::mismatch_predict {amp 1e-3 mystery 1e-3} {amp 1.0} 0.6}] \
        [lindex [mismatch::refused {size::mismatch_predict {amp -1e-3} {amp 1.0} 0.6}] 0] \
        [lindex [mismatch::refused {size::mismatch_predict {amp 1e-3} {amp 1.0} 0.0}] 0]
} -result {{1 {mismatch: no gain for mystery}} 1 1}

# the aim and the stop

test mismatch-3.1 {0.5999 % meets the 0.6 % aim, 0.6001 % misses it} -body {
    list [size::mismatch_verdict 0.005999] [size::mismatch_verdict 0.006] [size::mismatch_verdict 0.006001]
} -result {met met missed}

test mismatch-3.2 {0.9999 % misses the aim and passes, 1.0001 % stops} -body {
    list [size::mismatch_verdict 0.009999] [size::mismatch_verdict 0.010] [mismatch::refused {size::mismatch_verdict 0.010001}]
} -result {missed missed {1 {mismatch: nothing in the candidate range reaches 1.0 %: the least predicted sigma/mean is 1.000 %}}}

# sigma/mean 0.6 % of 0.63569 V is 3.81414 mV, 1.45476639e-5 V^2
test mismatch-3.3 {the target of the search is the aim's variance} -body {
    mismatch::near [size::mismatch_target 0.63569] 1.45476639e-5 1e-7
} -result ok

# the search

# two structures, each term additive: areas {1 2 4} with variances {4 2 1},
# areas {1 3 9} with variances {9 3 1}. from (0 0), area 2, variance 13:
#   s0 to 1 saves 2 for 1 (2), s0 to 2 3 for 3 (1), s1 to 1 6 for 2 (3),
#   s1 to 2 8 for 8 (1): s1 to 1, (0 1), area 4, variance 7
#   then s0 to 1 saves 2 for 1 (2), s0 to 2 3 for 3 (1), s1 to 2 4 for 6:
#   (1 1), area 5, variance 5
#   then s0 to 2 saves 1 for 2 (0.5), s1 to 2 2 for 6 (0.33): (2 1), area 7, variance 4
proc mismatch::table {tables state} {
    set area 0.0
    set variance 0.0
    foreach table $tables index $state {
        set area [expr {$area + [lindex $table 0 $index]}]
        set variance [expr {$variance + [lindex $table 1 $index]}]
    }
    return [list $area $variance]
}
set mismatch::pair {{{1 2 4} {4 2 1}} {{1 3 9} {9 3 1}}}

test mismatch-4.1 {a variance just within the target stops the search, one just past it takes the next step} -body {
    list [size::mismatch_greedy {3 3} [list mismatch::table $mismatch::pair] 5.0] \
         [size::mismatch_greedy {3 3} [list mismatch::table $mismatch::pair] 4.999]
} -result {{{1 1} 5.0 5.0} {{2 1} 7.0 4.0}}

test mismatch-4.2 {the search picks the same steps with its structures in the other order} -body {
    size::mismatch_greedy {3 3} [list mismatch::table [lreverse $mismatch::pair]] 4.999
} -result {{1 2} 7.0 4.0}

# areas {1 2} with variances {10 7}, areas {1 2 5} with variances {10 9.5 2},
# target 12: s0 to 1 (3 a um2) comes first, then s1 to 2 (2 a um2) to
# (1 2), area 7, variance 9; s0 back to 0 saves 1 um2 at variance 12
test mismatch-4.3 {after the aim is reached, a step down that keeps it is taken} -body {
    size::mismatch_greedy {2 3} [list mismatch::table {{{1 2} {10 7}} {{1 2 5} {10 9.5 2}}}] 12.0
} -result {{0 2} 6.0 12.0}

test mismatch-4.4 {a target out of reach ends at the least variance} -body {
    size::mismatch_greedy {3 3} [list mismatch::table $mismatch::pair] 1.0
} -result {{2 2} 13.0 2.0}

test mismatch-4.5 {the best move is the largest first figure, in both orders} -body {
    list [size::mismatch_best {{3.0 a} {5.0 b}}] [size::mismatch_best {{5.0 b} {3.0 a}}] \
         [size::mismatch_best {{-1.0 a} {-2.0 b}}] [size::mismatch_best {{-2.0 b} {-1.0 a}}]
} -result {{5.0 b} {5.0 b} {-1.0 a} {-1.0 a}}

# measured sigma 2.0 at scale 100 and 1.0 at scale 400, same mirror: 150 lies
# nearer 100 in log, 2.0 x sqrt(100 / 150) = 1.63299316; 300 nearer 400,
# 1.0 x sqrt(400 / 300) = 1.15470054
test mismatch-4.6 {Pelgrom from the nearest measured size, in both orders} -body {
    set a {one {sigma 2.0 scale 100.0 context m}}
    set b {two {sigma 1.0 scale 400.0 context m}}
    set out {}
    foreach cache [list [dict create amp [dict merge $a $b]] [dict create amp [dict merge $b $a]]] {
        lappend out [mismatch::near [size::mismatch_sigma $cache amp new 150.0 m] 1.63299316 1e-8] \
            [mismatch::near [size::mismatch_sigma $cache amp new 300.0 m] 1.15470054 1e-8]
    }
    set out
} -result {ok ok ok ok}

# the size with the same mirror wins over a nearer one with another:
# 1.0 x sqrt(400 / 150) = 1.63299316
test mismatch-4.7 {a measured size under the same mirror comes before a nearer one, in both orders} -body {
    set a {one {sigma 2.0 scale 150.0 context other}}
    set b {two {sigma 1.0 scale 400.0 context m}}
    set out {}
    foreach cache [list [dict create amp [dict merge $a $b]] [dict create amp [dict merge $b $a]]] {
        lappend out [mismatch::near [size::mismatch_sigma $cache amp new 150.0 m] 1.63299316 1e-8]
    }
    lappend out [mismatch::near [size::mismatch_sigma [dict create amp [dict merge $a $b]] amp one 999.0 m] 2.0 1e-12]
    lappend out [mismatch::refused {size::mismatch_sigma {} amp new 150.0 m}]
} -result {ok ok ok {1 {mismatch: amp has no measured size to scale from}}}

# candidates and areas

# the ladder is 8, 12 and 16 fingers a branch of single devices; the
# buffer's 4 of 32 gives 1 at 8 (odd, its load takes half) and 1.5 at 12
test mismatch-5.1 {mirror candidates keep the shares whole, and even where a load takes half} -body {
    set sizes [dict create mirror_fingers {q1 32 q2 32 amp 16 buffer 4 ptat1 8 ptat2 8 ptat3 8} ptat_fingers {{8 18} {8 18} {8 19}}]
    set mirror [dict get [size::mismatch_candidates $sizes] mirror]
    list [llength $mirror] [lsort -unique [lmap c $mirror {dict get $c mirror_fingers q1}]] [dict get [lindex $mirror 0] mirror_fingers] \
        [lsort -unique [lmap c $mirror {dict get $c mirror_series}]]
} -result {1 16 {q1 16 q2 16 amp 8 buffer 2 ptat1 4 ptat2 4 ptat3 4} 1}

test mismatch-5.2 {each PTAT stage keeps its fingers, one candidate a stage} -body {
    set sizes [dict create mirror_fingers {q1 32 q2 32 amp 16 buffer 8 ptat1 8 ptat2 8 ptat3 8} ptat_fingers {{8 18} {2 7} {8 19}}]
    set c [size::mismatch_candidates $sizes]
    lmap k {1 2 3} { lmap x [dict get $c ptat$k] { dict get $x ptat$k } }
} -result {{{8 18}} {{2 7}} {{8 19}}}

test mismatch-5.3 {a choice sets its sizes, and an unknown size is refused} -body {
    set sizes [mismatch::sizes]
    set s [size::mismatch_apply $sizes {amp {amp_fingers 12} mirror {mirror_series 3 mirror_fingers {q1 8 q2 8}} ptat2 {ptat2 {4 9}} divider {divider_series 6 buffer_fingers 4}}]
    list [dict get $s amp fingers] [dict get $s mirror series] [dict get $s mirror_fingers] [lindex [dict get $s ptat_fingers] 1] \
        [dict get $s divider series] [dict get $s buffer fingers] [mismatch::refused {size::mismatch_apply $sizes {amp {amp_width 3}}}]
} -result {12 3 {q1 8 q2 8} {4 9} 6 4 {1 {mismatch: no size amp_width}}}

# bgr_amp at the sizes of blocks/bandgap/sizes.tcl when this case was written
# (amp share 16, mirror 2/20 x 2, tail 2/8, pair 8/8 x 8):
# leg 16 x 2 x 40 = 1280, nb and tail 2 x 16 x 16 = 512, pair 2 x 8 x 64 = 1024,
# loads 2 x 8 x 2 x 40 = 1280: 4096 um2
test mismatch-5.4 {the gate area of A1's sub-cell against a hand count} -body {
    set sizes [dict merge [mismatch::sizes] {mirror {fet pfet_01v8_lvt w 2 l 20 series 2} tail {fet nfet_01v8 w 2 l 8}
        amp {fet nfet_01v8_lvt w 8 l 8 fingers 8}}]
    dict set sizes mirror_fingers amp 16
    mismatch::near [dict get [size::mismatch_structure $sizes amp] area] 4096.0
} -result ok

# reading the copies

# awk over the 60 lines of ptat_good.out: mean 41.65839532 mV, sigma 1.026409669 mV
test mismatch-6.1 {a good output of 60 copies reads as its mean and sigma} -body {
    set s [size::mismatch_judge ptat1 [mismatch::case ptat_good.out]]
    list [mismatch::near [dict get $s mean] 0.04165839532 1e-9] [mismatch::near [dict get $s sigma] 0.001026409669 1e-8]
} -result {ok ok}

test mismatch-6.2 {no output, or an output file that is not there, fails} -body {
    list [mismatch::refused {size::mismatch_judge ptat1 ""}] [lindex [mismatch::refused {mismatch::case no_such.out}] 0]
} -result {{1 {ngspice output: no mm_1 of 60 samples}} 1}

test mismatch-6.3 {a garbled value fails} -body {
    mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_garbled.out]}
} -result {1 {ngspice output: garbled value '4.16340.97597e-02' of mm_17}}

test mismatch-6.4 {a value nan fails} -body {
    mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_nan.out]}
} -result {1 {ngspice output: garbled value 'nan' of mm_23}}

test mismatch-6.5 {a run cut after 40 copies fails} -body {
    mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_cut.out]}
} -result {1 {ngspice output: no mm_41 of 60 samples}}

test mismatch-6.6 {a 61st copy fails} -body {
    mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_61.out]}
} -result {1 {ngspice output: mm_61 lies outside samples 1 to 60}}

test mismatch-6.7 {a copy printed twice fails} -body {
    mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_twice.out]}
} -result {1 {ngspice output: mm_7 twice}}

test mismatch-6.8 {59 or 61 values are not the 60 samples} -body {
    set values [size::mismatch_values [mismatch::case ptat_good.out] 60]
    list [mismatch::refused {size::mismatch_stats [lrange $values 0 58]}] \
         [mismatch::refused {size::mismatch_stats [concat $values 0.0413]}]
} -result {{1 {mismatch: 59 samples, not 60}} {1 {mismatch: 61 samples, not 60}}}

# ptat_repeated.out: bgr_ptat1's deck with MC_MM_SWITCH=0, 60 copies at 41.342699069 mV
test mismatch-6.9 {copies that do not differ fail, all of them or two} -body {
    set values [size::mismatch_values [mismatch::case ptat_good.out] 60]
    list [mismatch::refused {size::mismatch_judge ptat1 [mismatch::case ptat_repeated.out]}] \
         [mismatch::refused {size::mismatch_stats [lreplace $values 5 5 [lindex $values 9]]}]
} -result {{1 {mismatch: 59 of 60 copies repeat another's value; the copies do not differ}} {1 {mismatch: 1 of 60 copies repeat another's value; the copies do not differ}}}

test mismatch-6.10 {A1's output with current left in its held node fails} -body {
    list [dict exists [size::mismatch_judge amp [mismatch::case amp_good.out]] sigma] \
         [mismatch::refused {size::mismatch_judge amp [mismatch::case amp_unsettled.out]}]
} -result {1 {1 {mismatch: A1's held output carries 2.4e-09 A, the servo did not settle}}}

# the kit's mismatch in ngspice

# nfet_01v8_lvt 8/8 at 37.5 nA: sigma of dV_GS = sqrt(2) x 5.456 mV um / sqrt(8 x 8 x f),
# 0.6820 mV at 2 fingers and 0.3410 mV at 8; this file's run read 0.6573 and 0.3320 mV (ratio 1.979)
test mismatch-7.1 {60 copies of a pair differ, and four times the fingers halve the spread} -body {
    set outputs [size::mismatch_runs [list pair_2 [size::mismatch_pair_deck nfet_01v8_lvt 8 8 2 37.5e-9] \
        pair_8 [size::mismatch_pair_deck nfet_01v8_lvt 8 8 8 37.5e-9]]]
    set two [dict get [size::mismatch_stats [size::mismatch_values [dict get $outputs pair_2] 60]] sigma]
    set eight [dict get [size::mismatch_stats [size::mismatch_values [dict get $outputs pair_8] 60]] sigma]
    puts [format "pair sigma %.4f mV at 2 fingers, %.4f mV at 8, ratio %.3f" [expr {1e3 * $two}] [expr {1e3 * $eight}] [expr {$two / $eight}]]
    list [expr {abs(log($two / 0.6820e-3)) < 0.28}] [expr {abs(log($eight / 0.3410e-3)) < 0.28}] [expr {abs(log($two / $eight / 2.0)) < 0.39}]
} -result {1 1 1}

test mismatch-7.2 {the same deck without the kit's mismatch gives copies that do not differ, and fails} -body {
    set deck [string map {{.param MC_MM_SWITCH=1} {.param MC_MM_SWITCH=0}} [size::mismatch_pair_deck nfet_01v8_lvt 8 8 2 37.5e-9]]
    mismatch::refused {size::mismatch_stats [size::mismatch_values [dict get [size::mismatch_runs [list pair_off $deck]] pair_off] 60]}
} -result {1 {mismatch: 59 of 60 copies repeat another's value; the copies do not differ}}

# the runs

test mismatch-8.1 {a deck that ngspice stops on fails the run} -body {
    set deck [string map {nfet_01v8_lvt nfet_no_such} [size::mismatch_pair_deck nfet_01v8_lvt 8 8 1 37.5e-9]]
    mismatch::refused {size::mismatch_runs [list pair_bad $deck]}
} -match glob -result {1 {ngspice* on pair_bad: *}}

test mismatch-8.2 {a made-up command name in place of ngspice fails the run} -setup {
    set saved $size::mismatch_ngspice
    set size::mismatch_ngspice no_such_ngspice
} -body {
    mismatch::refused {size::mismatch_runs [list pair_tool [size::mismatch_pair_deck nfet_01v8_lvt 8 8 1 37.5e-9]]}
} -cleanup {
    set size::mismatch_ngspice $saved
} -match glob -result {1 {ngspice could not be run as 'no_such_ngspice' on pair_tool: *}}

test mismatch-8.3 {a command killed by a signal fails the run} -setup {
    set saved $size::mismatch_ngspice
    file mkdir $size::scratch
    set size::mismatch_ngspice [file join $size::scratch crash.sh]
    size::spit $size::mismatch_ngspice "#!/bin/sh\nkill -9 \$\$\n"
    file attributes $size::mismatch_ngspice -permissions 0755
} -body {
    lindex [mismatch::refused {size::mismatch_runs [list pair_crash [size::mismatch_pair_deck nfet_01v8_lvt 8 8 1 37.5e-9]]}] 0
} -cleanup {
    set size::mismatch_ngspice $saved
} -result 1

test mismatch-8.4 {a run past its time-out is stopped and fails} -setup {
    set saved [list $size::mismatch_ngspice $size::mismatch_timeout]
    file mkdir $size::scratch
    set size::mismatch_ngspice [file join $size::scratch slow.sh]
    size::spit $size::mismatch_ngspice "#!/bin/sh\nexec sleep 30\n"
    file attributes $size::mismatch_ngspice -permissions 0755
    set size::mismatch_timeout 1
} -body {
    set start [tcl::clock::seconds]
    list [mismatch::refused {size::mismatch_runs [list pair_slow [size::mismatch_pair_deck nfet_01v8_lvt 8 8 1 37.5e-9]]}] \
        [expr {[tcl::clock::seconds] - $start < 10}]
} -cleanup {
    lassign $saved size::mismatch_ngspice size::mismatch_timeout
} -result {{1 {ngspice on pair_slow ran past 1 s and was stopped}} 1}

test mismatch-8.5 {a run that prints no value of a name fails} -body {
    list [mismatch::refused {size::mismatch_named "vx = 0.63\n" vbias}] [mismatch::refused {size::mismatch_named "vx = 0.6.3\n" vx}]
} -result {{1 {ngspice output: 0 lines of vbias, not 1}} {1 {ngspice output: garbled value '0.6.3' of vx}}}

cleanupTests
