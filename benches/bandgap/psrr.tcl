#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

namespace eval psrr {
    # the row's frequency, Hz, and the sweep around it, 10 points a decade
    variable at    100
    variable start 1
    variable stop  1e6
}

bg::main psrr {
    set vdd [bg::env SIGNOFF_VDD]
    lassign [bg::setup $vdd "dc $vdd ac 1"] settings top units
    set temp [bg::number [dict get $settings SIGNOFF_TEMP] SIGNOFF_TEMP]

    set control [list "op" [pdrs0::probe $units] "ac dec 10 $psrr::start $psrr::stop" "print vdb(vref)"]
    set deck [bg::deck "bandgap psrr: VREF over an ac 1 on VDD at [dict get $settings SIGNOFF_CORNER], [dict get $settings SIGNOFF_TEMP] C, $vdd V" \
                  $settings $top $units $vdd $control]
    lassign [bg::attempt $settings psrr $deck] out failure

    bg::finish $failure {
        bg::ran_at $out $temp "the analyses"
        set table [bg::table $out frequency vdb(vref)]
        puts [format "psrr_100hz_db = %.4f" [bg::at $table $psrr::at]]
        foreach f {1 1e3 1e4 1e5 1e6} {
            puts [format "psrr_%s_db = %.4f" [string map {e3 k e4 0k e5 00k e6 meg} $f] [bg::at $table $f]]
        }
        bg::junction $out $units
    }
}
