#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

namespace eval tc {
    variable start -40
    variable stop  85
    variable step  5
    # ops that check the sweep, C: the sweep's ends and 27 C, which lies
    # between its points at 25 and 30 C. linear interpolation there errs by
    # |VREF''| (27 - 25)(30 - 27) / 2 = 3 |VREF''|. the tt sweep's second
    # differences at 25 and 30 C, 19.3 and 20.7 uV over (5 C)^2, give at most
    # 0.83 uV/C^2 and so 2.5 uV of the 10 uV allowed; the tt, ss and ff runs
    # read 2.41, 3.18 and 0.80 uV there. a parabola holding the tc_box row's whole 60 ppm/C (4.8 mV at 0.64 V)
    # with its vertex at 22.5 C would give 8 x 4.8 mV / (125 C)^2 = 2.5 uV/C^2
    # and 7.4 uV
    variable checks {-40 m40 27 27 85 85}
}

# the ops at the check temperatures, then the sweep; the junction probes
# follow each
proc tc::control {units} {
    variable start
    variable stop
    variable step
    variable checks
    set control {}
    foreach {t tag} $checks {
        lappend control "option temp=$t" "op" "let op_vref_$tag = v(vref)" "print op_vref_$tag" [pdrs0::probe $units]
    }
    lappend control "dc temp $start $stop $step" "print v(vref)" [pdrs0::probe $units]
    return $control
}

# the sweep of a log, held to its grid, and its ops: box, ops and the
# sweep's departures from them
proc tc::figures {out} {
    variable start
    variable stop
    variable step
    variable checks
    set table [bg::table $out temp-sweep v(vref)]
    bg::grid $table $start $stop $step
    set ops [dict create]
    foreach {t tag} $checks {
        dict set ops $t [bg::figure $out op_vref_$tag]
    }
    return [dict create box [bg::box $table] ops $ops departures [bg::departures $table $ops]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bg::main tc {
        set vdd [bg::env SIGNOFF_VDD]
        lassign [bg::setup $vdd] settings top units
        set deck [bg::deck "bandgap tc: VREF from $tc::start to $tc::stop C at [dict get $settings SIGNOFF_CORNER], $vdd V, with ops at [join [dict keys $tc::checks] {, }] C" \
                      $settings $top $units $vdd [tc::control $units]]
        lassign [bg::attempt $settings tc $deck] out failure

        bg::finish $failure {
            set f [tc::figures $out]
            puts [format "tc_box_ppm = %.4f" [dict get $f box]]
            foreach {t tag} $tc::checks {
                puts [format "vref_op_${tag}_v = %.10g" [dict get $f ops $t]]
            }
            foreach {t tag} $tc::checks {
                puts [format "sweep_off_${tag}_uv = %.4f" [expr {[dict get $f departures $t] * 1e6}]]
            }
            bg::junction $out $units
            bg::judge_off [dict get $f departures]
        }
    }
}
