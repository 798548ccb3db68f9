#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

namespace eval startup {
    # length of each transient after its start, s, and its largest step
    variable length 1e-3
    variable step   0.1e-6
    variable max    1e-6
    # case 1: the supply ramp from 0 V, s
    variable ramp   10e-6
    # case 2: the bench switch holds V_BIAS at VDD until it opens, s
    variable open   10e-6
    variable edge   1e-6
    # the switch's on conductance, S
    variable gon    1
    # the held zero-current state sits on picoamp leakage, the size of the
    # currents of gmin. at the op bench's tolerances its op failed gmin and
    # source stepping at ff, -40 C and 1.5 V, and only ngspice's transient
    # op solved it; at these, its op solved at each point of the signoff
    # run. a tenth of the 1 % band is 68 uV, a hundred times reltol at VREF
    variable options "reltol=1e-4 vntol=1e-6 abstol=1e-12"
}

# after the transient: an op at the sources' dc values, the supply up and
# the switch open, whose junction currents are judged. the diodes' id read
# after a transient is no dc current: at ff, -40 C and 1.5 V it read 29 nA
# on a dummy of R3 that the op at the same node voltages reads at 0.3 pA
proc startup::after {units} {
    return [list "op" "let op_vref = v(vref)" "print op_vref" [pdrs0::probe $units]]
}

# the two cases' decks: ramp, and release from the zero-current state
proc startup::decks {settings vdd} {
    variable length
    variable step
    variable max
    variable ramp
    variable open
    variable edge
    variable gon
    variable options
    set corner "[dict get $settings SIGNOFF_CORNER], [dict get $settings SIGNOFF_TEMP] C, $vdd V"
    set out {}

    lassign [bg::setup $vdd "dc $vdd pwl(0 0 $ramp $vdd)"] settings top units
    set control [list "tran $step $length 0 $max" "print v(vref)" {*}[startup::after $units]]
    dict set out ramp [list 0.0 [bg::deck "bandgap startup, case 1: VDD from 0 V in [expr {$ramp * 1e6}] us at $corner" \
                                     $settings $top $units $vdd $control $options] $units]

    lassign [bg::setup $vdd] settings top units
    set stop [expr {$open + $length}]
    # the bench switch: a conductance from VDD to V_BIAS that falls to
    # zero over the edge
    append top "\nBhold vdd xdut.vbias i = (v(vdd) - v(xdut.vbias)) * $gon * v(hold)"
    append top "\nVhold hold 0 dc 0 pwl(0 1 $open 1 [expr {$open + $edge}] 0)"
    set control [list "tran $step $stop 0 $max" "print v(vref)" {*}[startup::after $units]]
    dict set out hold [list $open [bg::deck "bandgap startup, case 2: V_BIAS held at VDD until [expr {$open * 1e6}] us at $corner" \
                                     $settings $top $units $vdd $control $options ".nodeset v(xdut.vbias)=$vdd"] $units]
    return $out
}

# the worse case: the longer settling time
proc startup::worse {times} {
    if {![dict size $times]} { error "no case gave a settling time" }
    set worst ""
    dict for {name t} $times {
        set t [bg::number $t "the settling time of case $name"]
        if {$worst eq "" || $t > [lindex $worst 1]} { set worst [list $name $t] }
    }
    return $worst
}

proc startup::run {} {
    variable length
    set vdd [bg::env SIGNOFF_VDD]
    set settings [bg::settings]
    set temp [bg::number [dict get $settings SIGNOFF_TEMP] SIGNOFF_TEMP]
    set window [bg::window]
    set times [dict create]
    dict for {name spec} [startup::decks $settings $vdd] {
        lassign $spec t0 deck units
        lassign [bg::attempt $settings startup_$name $deck] out failure
        bg::finish $failure {
            bg::ran_at $out $temp "case $name"
            set table [bg::table $out time v(vref)]
            set t [bg::settle $table $t0 [expr {$t0 + $length}] $window]
            puts [format "t_settle_%s_us = %.4f" $name [expr {$t * 1e6}]]
            puts [format "vref_end_%s_v = %.10g" $name [lindex $table end 1]]
            puts [format "vref_op_%s_v = %.10g" $name [bg::figure $out op_vref]]
            bg::junction $out $units
            dict set times $name $t
        }
    }
    puts [format "t_settle_us = %.4f" [expr {[lindex [startup::worse $times] 1] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bg::main startup { startup::run }
}
