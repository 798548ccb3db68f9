source [file join $::dt::root benches bandgap bench.tcl]
source [file join $::dt::root tests bandgap_lib.tcl]
source [file join $::dt::root benches bandgap trim.tcl]

namespace eval bgtt {}

# boxes of the 16 codes from a function of the code
proc bgtt::boxes {body} {
    set out {}
    for {set c 0} {$c < 16} {incr c} { lappend out $c [apply [list c $body] $c] }
    return $out
}

proc bgtt::reversed {boxes} {
    set out {}
    foreach {c v} [lreverse $boxes] { lappend out $v $c }
    return $out
}

# the log with a map applied within the part of one code only
proc bgtt::edit {text code map} {
    set from [string first "trim_code = $code\n" $text]
    if {$from < 0} { error "no mark of code $code" }
    set to [string first "trim_code = [expr {$code + 1}]\n" $text]
    if {$to < 0} { set to [string length $text] }
    set part [string range $text $from [expr {$to - 1}]]
    set edited [string map $map $part]
    if {$edited eq $part} { error "the map changed nothing in code $code" }
    return [string range $text 0 [expr {$from - 1}]]$edited[string range $text $to end]
}

# the edited log through the fake ngspice
proc bgtt::faked {text tag} {
    set file [file join $bgt::scratch trim_$tag.out]
    bgt::spit $file $text
    return [bgt::faked trim $file]
}

# the pick

test bandgap_trim-1.1 {the same boxes in either order give the same pick} -body {
    set boxes [bgtt::boxes {expr {17.67 + 45.0 * abs($c - 8.2)}}]
    list [trim::best $boxes 16 8] [trim::best [bgtt::reversed $boxes] 16 8]
} -result {8 8}

test bandgap_trim-1.2 {the least of unequal boxes is picked wherever it lies, in either order} -body {
    lmap k {0 5 15} {
        set boxes [bgtt::boxes {expr {100.0 + $c}}]
        dict set boxes $k 3.5
        list [trim::best $boxes 16 8] [trim::best [bgtt::reversed $boxes] 16 8]
    }
} -result {{0 0} {5 5} {15 15}}

test bandgap_trim-1.3 {a tie goes to the code nearest the default, then to the lower code} -body {
    set far [bgtt::boxes {expr {$c in {3 12} ? 10.0 : 50.0}}]
    set even [bgtt::boxes {expr {$c in {6 10} ? 10.0 : 50.0}}]
    set flat [bgtt::boxes {expr {20.0}}]
    list [trim::best $far 16 8] [trim::best [bgtt::reversed $far] 16 8] \
         [trim::best $even 16 8] [trim::best [bgtt::reversed $even] 16 8] [trim::best $flat 16 8] [trim::best $flat 16 0]
} -result {12 12 6 6 8 0}

# the tie is 1e-4 ppm/C, the step of the printed figure
test bandgap_trim-1.4 {a box 0.9e-4 ppm/C above the least ties with it, one 1.1e-4 above does not} -body {
    lmap above {0.9e-4 1.1e-4} {
        set boxes [bgtt::boxes {expr {50.0}}]
        dict set boxes 12 10.0
        dict set boxes 9 [expr {10.0 + $above}]
        trim::best $boxes 16 8
    }
} -result {9 12}

test bandgap_trim-1.5 {a missing, garbled, empty, nan, negative, doubled or extra code's box fails, as does a default outside the codes} -body {
    set boxes [bgtt::boxes {expr {20.0 + $c}}]
    set out {}
    lappend out [catch {trim::best [dict remove $boxes 7] 16 8} msg] $msg
    foreach bad {1O.5 {} nan -1.0} {
        set garbled $boxes
        dict set garbled 9 $bad
        lappend out [catch {trim::best $garbled 16 8} msg] $msg
    }
    lappend out [catch {trim::best [concat [dict remove $boxes 7] {6 21.0}] 16 8} msg] $msg
    lappend out [catch {trim::best [concat [dict remove $boxes 7] {16 21.0}] 16 8} msg] $msg
    lappend out [catch {trim::best $boxes 16 16} msg] $msg
} -result {1 {the boxes are not 16 pairs of code and box} 1 {the box of code 9 '1O.5' is not a number} 1 {the box of code 9 '' is not a number} 1 {the box of code 9 'nan' is not a number} 1 {the box of code 9, -1.0 ppm/C, is negative} 1 {code 7 has no box} 1 {'16' is not a code from 0 to 15} 1 {the default code '16' is not a code from 0 to 15}}

# the deck and the log

test bandgap_trim-2.1 {each code is set by alter on all four pins, and no reset is written} -body {
    set control [join [trim::control {xdut.xa} 4 1.8] \n]
    list [regexp -all -line {^alter vt[0-3] dc = } $control] [regexp -all -line {^echo trim_code = } $control] \
         [regexp -all -line {^dc temp -40 85 5$} $control] [regexp -all -line {^op$} $control] [regexp -nocase {\mreset\M} $control] \
         [bg::code_alters 5 4 1.8] [lrange [split [bg::top {VDD VSS VREF T0 T1 T2 T3} 1.8 8 "" sources] \n] 1 4]
} -result {64 16 16 48 0 {{alter vt0 dc = 1.8} {alter vt1 dc = 0} {alter vt2 dc = 1.8} {alter vt3 dc = 0}} {{Vt0 t0 0 dc 0} {Vt1 t1 0 dc 0} {Vt2 t2 0 dc 0} {Vt3 t3 0 dc 1.8}}}

test bandgap_trim-2.2 {the log cuts at its marks; a missing, doubled or misordered mark fails} -body {
    set text "head\ntrim_code = 0\nzero\ntrim_code = 1\none\ntrim_code = 2\ntwo\n"
    list [trim::segments $text 3] \
         [catch {trim::segments [string map {"trim_code = 1\n" ""} $text] 3} msg] $msg \
         [catch {trim::segments [string map {"trim_code = 1\n" "trim_code = 1\ntrim_code = 1\n"} $text] 3} msg] $msg \
         [catch {trim::segments [string map {"trim_code = 1" "trim_code = 2" "trim_code = 2" "trim_code = 1"} $text] 3} msg] $msg
} -result {{0 {
zero
} 1 {
one
} 2 {
two
}} 1 {the ngspice output holds 2 marks 'trim_code = N', not 3} 1 {the ngspice output holds 4 marks 'trim_code = N', not 3} 1 {mark 2 of the ngspice output names code '2', not 1}}

# the bench at tt, against the tc bench

test bandgap_trim-3.1 {the trim bench at tt, 27 C, 1.8 V runs clean and prints the figures of all 16 codes, the best and tc_box_ppm} -body {
    lassign [bgt::bench trim [bgt::settings 27 1.8]] rc out ::bgtt::dir
    set ::bgtt::figures [bgt::figures $out]
    puts "trim bench at tt (exit $rc):\n$out"
    set missing {}
    for {set c 0} {$c < 16} {incr c} {
        foreach name [list tc_box_code_${c}_ppm vref_op_m40_code_${c}_v vref_op_27_code_${c}_v vref_op_85_code_${c}_v \
                          sweep_off_m40_code_${c}_uv sweep_off_27_code_${c}_uv sweep_off_85_code_${c}_uv junction_max_code_${c}_a] {
            if {![dict exists $::bgtt::figures $name]} { lappend missing $name }
        }
    }
    foreach name {tc_box_ppm best_code junction_max_a} {
        if {![dict exists $::bgtt::figures $name]} { lappend missing $name }
    }
    list $rc $missing [dict size $::bgtt::figures]
} -result {0 {} 131}

test bandgap_trim-3.2 {tc_box_ppm is the box of best_code, and best_code is the pick of the 16 printed boxes} -body {
    set f $::bgtt::figures
    set boxes [bgtt::boxes {dict get $::bgtt::figures tc_box_code_${c}_ppm}]
    set best [dict get $f best_code]
    list [expr {$best == [trim::best $boxes 16 [dict get [bg::sizes] trim_default]]}] \
         [expr {[dict get $f tc_box_ppm] == [dict get $f tc_box_code_${best}_ppm]}] \
         [expr {[dict get $f tc_box_ppm] <= [tcl::mathfunc::min {*}[dict values $boxes]] + 1e-4}]
} -result {1 1 1}

# the taps lie 4 units apart up the string, so VREF at 27 C moves with each code
test bandgap_trim-3.3 {alter sets the code: VREF at 27 C rises from each code to the next} -body {
    set steps {}
    for {set c 1} {$c < 16} {incr c} {
        lappend steps [expr {[dict get $::bgtt::figures vref_op_27_code_${c}_v] - [dict get $::bgtt::figures vref_op_27_code_[expr {$c - 1}]_v] > 1e-3}]
    }
    set steps
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test bandgap_trim-3.4 {the largest R3 junction current is below 1 nA at every code, read after each op and sweep of each code} -body {
    set log [bgt::slurp [file join $::bgtt::dir trim.out]]
    set segments [trim::segments $log 16]
    set out {}
    dict for {c text} $segments {
        lassign [pdrs0::probes xdut.xcore.xr3_1 xd0] id rs
        lappend out [expr {[dict get $::bgtt::figures junction_max_code_${c}_a] < 1e-9}] \
                    [regexp -all -line "^[bg::quote $rs] = 0" $text]
    }
    set out
} -result {1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4 1 4}

# in a separate-run check the sweep points of two runs of one code differed
# by 0.74 uV at most; both ends of the box off by that in opposite
# directions move it by 2 x 0.74 uV / (0.68 V x 125 C) = 0.017 ppm/C
test bandgap_trim-3.5 {the default code's box equals the tc bench's at tt within 0.02 ppm/C, and its ops within 0.1 uV} -body {
    lassign [bgt::bench tc [bgt::settings 27 1.8]] rc out
    puts "tc bench at tt (exit $rc):\n$out"
    set tc [bgt::figures $out]
    set default [dict get [bg::sizes] trim_default]
    set f $::bgtt::figures
    puts [format "box: trim code %d %.4f, tc %.4f ppm/C" $default [dict get $f tc_box_code_${default}_ppm] [dict get $tc tc_box_ppm]]
    set out [list $rc [expr {abs([dict get $f tc_box_code_${default}_ppm] - [dict get $tc tc_box_ppm]) <= 0.02}]]
    foreach tag {m40 27 85} {
        lappend out [expr {abs([dict get $f vref_op_${tag}_code_${default}_v] - [dict get $tc vref_op_${tag}_v]) <= 0.1e-6}]
    }
    set out
} -result {0 1 1 1 1}

# the log of the tt run, its stepping lines taken out, through the fake ngspice
proc bgtt::clean {} {
    set lines [split [bgt::slurp [file join $::bgtt::dir trim.out]] \n]
    return [join [lsearch -all -inline -not -regexp $lines {(?i)gmin stepping|source stepping|transient op}] \n]
}

test bandgap_trim-4.1 {the clean log passes the bench and prints the figures of the run} -body {
    lassign [bgtt::faked [bgtt::clean] clean] rc out
    set f [bgt::figures $out]
    list $rc [expr {[dict get $f tc_box_ppm] == [dict get $::bgtt::figures tc_box_ppm]}] [expr {[dict get $f best_code] == [dict get $::bgtt::figures best_code]}]
} -result {0 1 1}

test bandgap_trim-4.2 {one code's diode at an rs other than 0 fails the bench, naming the code} -body {
    set rs [lindex [pdrs0::probes xdut.xcore.xr3_40 xd1] 1]
    set text [bgtt::clean]
    if {![regexp -line "^([bg::quote $rs] = \\S+)\$" [dict get [trim::segments $text 16] 11] -> line]} { error "no rs line to edit" }
    lassign [bgtt::faked [bgtt::edit $text 11 [list $line "$rs = 3.0000000000e+02"]] rs] rc out
    list $rc [string match "*code 11: diode xdut.xcore.xr3_40.xd1 runs at rs = 300.0, not 0*" $out] [string match "*best_code*" $out]
} -result {1 1 0}

test bandgap_trim-4.3 {one code's junction current just over 1 nA fails the bench, naming the code, and one just under passes} -body {
    set id [lindex [pdrs0::probes xdut.xcore.xr3_60 xd0] 0]
    set text [bgtt::clean]
    if {![regexp -line "^([bg::quote $id] = \\S+)\$" [dict get [trim::segments $text 16] 3] -> line]} { error "no id line to edit" }
    set out {}
    foreach value {-1.01e-09 0.99e-09} {
        lassign [bgtt::faked [bgtt::edit $text 3 [list $line "$id = $value"]] id] rc printed
        lappend out $rc [string match "*code 3: the largest junction current, 1.01e-9 A, is above 1e-9 A*" $printed] \
                    [dict get [bgt::figures $printed] junction_max_code_3_a]
    }
    set out
} -result {1 1 1.01e-09 0 0 9.9e-10}

test bandgap_trim-4.4 {one code's op 10.5 uV off its sweep at 85 C fails the bench, naming the code, and 9.5 uV passes} -body {
    set text [bgtt::clean]
    if {![regexp -line {^op_vref_85 = (\S+)$} [dict get [trim::segments $text 16] 12] line v]} { error "no op line to edit" }
    set out {}
    foreach off {10.5e-6 9.5e-6} {
        lassign [bgtt::faked [bgtt::edit $text 12 [list $line [format "op_vref_85 = %.10e" [expr {$v + $off}]]]] off] rc printed
        lappend out $rc [string match "*code 12: the sweep departs from its ops by more than 10 uV*at 85*" $printed]
    }
    set out
} -result {1 1 0 0}

test bandgap_trim-4.5 {a missing or garbled code figure fails the bench, naming the code, and no best is printed} -body {
    set text [bgtt::clean]
    set part [dict get [trim::segments $text 16] 5]
    if {![regexp -line {^Index\s+temp-sweep\s+v\(vref\)\s*$} $part head]} { error "no table of code 5" }
    if {![regexp -line {^op_vref_27 = \S+$} [dict get [trim::segments $text 16] 9] op]} { error "no op line of code 9" }
    set out {}
    foreach {tag code map pattern} [list cut 5 [list $head "Index cut"] "*code 5: 0 tables of v(vref) against temp-sweep*" \
                                         garbled 9 [list $op "op_vref_27 = 6.8e-0x"] "*code 9: the line 'op_vref_27 =' '6.8e-0x' is not a number*"] {
        lassign [bgtt::faked [bgtt::edit $text $code $map] $tag] rc printed
        lappend out $rc [string match $pattern $printed] [string match "*best_code*" $printed] [string match "*tc_box_ppm*" $printed]
    }
    set out
} -result {1 1 0 0 1 1 0 0}

test bandgap_trim-4.6 {a log with one code's part cut off fails the bench} -body {
    set text [bgtt::clean]
    set at [string first "trim_code = 15\n" $text]
    lassign [bgtt::faked [string range $text 0 [expr {$at - 1}]] short] rc printed
    list $rc [string match "*holds 15 marks 'trim_code = N', not 16*" $printed]
} -result {1 1}

cleanupTests
