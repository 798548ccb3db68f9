#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

namespace eval line {
    variable start 1.5
    variable stop  1.8
    variable step  0.01
    # VREF(VDD) is read against the sweep's own point here
    variable ref   1.8
}

bg::main line {
    lassign [bg::setup $line::start] settings top units
    set temp [bg::number [dict get $settings SIGNOFF_TEMP] SIGNOFF_TEMP]

    set control [list "dc vdd $line::start $line::stop $line::step" "print v(vref)" [pdrs0::probe $units]]
    set deck [bg::deck "bandgap line: VREF from $line::start to $line::stop V at [dict get $settings SIGNOFF_CORNER], [dict get $settings SIGNOFF_TEMP] C" \
                  $settings $top $units $line::start $control]
    lassign [bg::attempt $settings line $deck] out failure

    bg::finish $failure {
        bg::ran_at $out $temp "the sweep"
        set table [bg::table $out v-sweep v(vref)]
        bg::grid $table $line::start $line::stop $line::step
        puts [format "dvref_mv = %.6f" [expr {[bg::largest_departure $table $line::ref] * 1e3}]]
        puts [format "vref_at_ref_v = %.10g" [bg::at $table $line::ref]]
        bg::junction $out $units
    }
}
