#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

bg::main op {
    set vdd [bg::env SIGNOFF_VDD]
    lassign [bg::setup $vdd] settings top units
    set temp [bg::number [dict get $settings SIGNOFF_TEMP] SIGNOFF_TEMP]

    # one op at the header's temperature
    set control {
        "op"
        "let op_vref = v(vref)"
        "let op_idd = -i(vdd)"
        "let op_vctat = v(xdut.vctat)"
        "let op_vctat_half = v(xdut.vctat_half)"
        "print op_vref op_idd op_vctat op_vctat_half"
    }
    lappend control [pdrs0::probe $units]
    set deck [bg::deck "bandgap op: VREF, supply current and divider at [dict get $settings SIGNOFF_CORNER], [dict get $settings SIGNOFF_TEMP] C, $vdd V" \
                  $settings $top $units $vdd $control]
    lassign [bg::attempt $settings op $deck] out failure

    bg::finish $failure {
        bg::ran_at $out $temp "the op" 1
        set vctat [bg::figure $out op_vctat]
        set vctat_half [bg::figure $out op_vctat_half]
        puts [format "vref_v = %.10g" [bg::figure $out op_vref]]
        puts [format "idd_ua = %.6f" [expr {[bg::figure $out op_idd] * 1e6}]]
        puts [format "vctat_v = %.10g" $vctat]
        puts [format "vctat_half_v = %.10g" $vctat_half]
        puts [format "divider_err_mv = %.6f" [bg::divider_err_mv $vctat $vctat_half]]
        bg::junction $out $units
    }
}
