#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] tc.tcl]

namespace eval trim {
    # boxes within this of the least tie, ppm/C: the step of the printed figure
    variable tie 1e-4
}

# each code in turn: a mark in the log, the code set by alter, then the
# ops and the sweep of the tc bench, each followed by the junction probes.
# no reset between codes: a reset drops the rs = 0 lines (finding 14)
proc trim::control {units bits vdd} {
    set control {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend control "echo trim_code = $code" {*}[bg::code_alters $code $bits $vdd] {*}[tc::control $units]
    }
    return $control
}

# the log cut at its marks: code, then the text up to the next mark
proc trim::segments {out codes} {
    set found [regexp -all -inline -indices -line {^trim_code = (\S*)\s*$} $out]
    set marks [expr {[llength $found] / 2}]
    if {$marks != $codes} { error "the ngspice output holds $marks marks 'trim_code = N', not $codes" }
    set out_segments [dict create]
    for {set k 0} {$k < $marks} {incr k} {
        lassign [lindex $found [expr {2 * $k}]] from to
        lassign [lindex $found [expr {2 * $k + 1}]] a b
        set code [string range $out $a $b]
        if {$code ne $k} { error "mark [expr {$k + 1}] of the ngspice output names code '$code', not $k" }
        set end [expr {$k + 1 < $marks ? [lindex $found [expr {2 * $k + 2}] 0] - 1 : [string length $out] - 1}]
        dict set out_segments $k [string range $out [expr {$to + 1}] $end]
    }
    return $out_segments
}

# one code's part of the log: the tc bench's figures and the largest
# junction current
proc trim::code_figures {text units} {
    return [dict replace [tc::figures $text] junction [pdrs0::junction_max $text $units]]
}

# the code of the least box. boxes within the tie of the least tie, and a
# tie goes to the code nearest the default, then to the lower code
proc trim::best {boxes codes default} {
    variable tie
    if {![string is integer -strict $default] || $default < 0 || $default >= $codes} {
        error "the default code '$default' is not a code from 0 to [expr {$codes - 1}]"
    }
    if {[catch {dict size $boxes}] || [llength $boxes] != 2 * $codes} {
        error "the boxes are not $codes pairs of code and box"
    }
    foreach code [dict keys $boxes] {
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "'$code' is not a code from 0 to [expr {$codes - 1}]"
        }
    }
    set values [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set key [lsearch -inline -exact [dict keys $boxes] $code]
        if {$key eq ""} { error "code $code has no box" }
        set box [bg::number [dict get $boxes $key] "the box of code $code"]
        if {$box < 0} { error "the box of code $code, $box ppm/C, is negative" }
        dict set values $code $box
    }
    set least [tcl::mathfunc::min {*}[dict values $values]]
    set pick ""
    dict for {code box} $values {
        if {$box > $least + $tie} continue
        if {$pick eq "" || abs($code - $default) < abs($pick - $default)} { set pick $code }
    }
    return $pick
}

# each code's departures and junction current, judged; the failures of all
# codes together
proc trim::judge {figures} {
    set bad {}
    dict for {code f} $figures {
        if {[catch {pdrs0::judge [dict get $f junction]} msg]} { lappend bad "code $code: $msg" }
        if {[catch {bg::judge_off [dict get $f departures]} msg]} { lappend bad "code $code: $msg" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
}

proc trim::print {code f} {
    puts [format "tc_box_code_${code}_ppm = %.4f" [dict get $f box]]
    foreach {t tag} $tc::checks {
        puts [format "vref_op_${tag}_code_${code}_v = %.10g" [dict get $f ops $t]]
    }
    foreach {t tag} $tc::checks {
        puts [format "sweep_off_${tag}_code_${code}_uv = %.4f" [expr {[dict get $f departures $t] * 1e6}]]
    }
    puts [format "junction_max_code_${code}_a = %.4g" [dict get $f junction]]
}

proc trim::run {} {
    set vdd [bg::env SIGNOFF_VDD]
    lassign [bg::setup $vdd "" sources] settings top units bits default
    set codes [expr {1 << $bits}]

    set deck [bg::deck "bandgap trim: VREF from $tc::start to $tc::stop C at [dict get $settings SIGNOFF_CORNER], $vdd V, with ops at [join [dict keys $tc::checks] {, }] C, at each of $codes codes" \
                  $settings $top $units $vdd [trim::control $units $bits $vdd]]
    lassign [bg::attempt $settings trim $deck] out failure

    bg::finish $failure {
        set segments [trim::segments $out $codes]
        set figures [dict create]
        set unread {}
        dict for {code text} $segments {
            if {[catch {trim::code_figures $text $units} f]} {
                lappend unread "code $code: $f"
                continue
            }
            dict set figures $code $f
            trim::print $code $f
        }
        if {[llength $unread]} { error [join $unread "; "] }
        set best [trim::best [dict map {code f} $figures {dict get $f box}] $codes $default]
        puts [format "tc_box_ppm = %.4f" [dict get $figures $best box]]
        puts "best_code = $best"
        puts [format "junction_max_a = %.4g" [tcl::mathfunc::max {*}[lmap f [dict values $figures] {dict get $f junction}]]]
        trim::judge $figures
    }
}

# the bench at a corner of the sizing (sizing/size.tcl), its header built
# as size::header builds it, at 27 C and 1.8 V, in build/trim/NAME
proc trim::sizing {name} {
    set text [bg::slurp [file join $bg::root sizing size.tcl]]
    set found [regexp -all -inline -line "^\\s*[bg::quote $name]\\s+(\\{process\[^\\n\]*\\})\\s*\$" $text]
    if {[llength $found] != 2} { error "sizing/size.tcl holds [expr {[llength $found] / 2}] corners $name, not 1" }
    set corner [lindex $found 1 0]
    foreach key {process res overrides} {
        if {![dict exists $corner $key]} { error "the sizing corner $name gives no $key" }
    }
    set dir [file join $bg::root build trim $name]
    file delete -force $dir
    file mkdir $dir
    set header [file join $dir header.spice]
    bg::spit $header "[size::header [dict get $corner process] [dict get $corner res] [dict get $corner overrides]]\n.temp 27\n.param vdd=1.8\n"
    array set ::env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $bg::root build bandgap bandgap.spice] \
                         SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER $name SIGNOFF_PROCESS [dict get $corner process] \
                         SIGNOFF_RES [dict get $corner res] SIGNOFF_SEED ""]
    trim::run
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bg::main trim {
        switch -- [llength $::argv] {
            0 { trim::run }
            2 {
                if {[lindex $::argv 0] ne "-sizing"} { error "unknown option [lindex $::argv 0]" }
                trim::sizing [lindex $::argv 1]
            }
            default { error "usage: trim.tcl, or trim.tcl -sizing CORNER" }
        }
    }
}
