source [file join $::dt::root benches bandgap bench.tcl]
source [file join $::dt::root tests bandgap_lib.tcl]

namespace eval pst {
    variable ripple 0.01
    variable frequency 100
}

# the fundamental's amplitude of ngspice's fourier table
proc pst::fundamental {text frequency} {
    set found [regexp -all -inline -line "^\\s*1\\s+[bg::quote $frequency]\\s+(\\S+)\\s" $text]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] fundamental rows at $frequency Hz in the fourier output, not 1" }
    return [bg::number [lindex $found 1] "the fundamental"]
}

test bandgap_psrr-1.1 {the fundamental reads from a fourier table; none or two fail} -body {
    set one " 0       0               0.6809505138    0\n 1       100             9.576227878e-07 25.04948721     1               0\n"
    list [pst::fundamental $one 100] [catch {pst::fundamental "" 100}] [catch {pst::fundamental $one$one 100}]
} -result {9.576227878e-7 1 1}

test bandgap_psrr-2.1 {the psrr bench at tt, 27 C runs clean} -body {
    lassign [bgt::bench psrr [bgt::settings 27 1.8]] rc out ::pst::dir
    set ::pst::figures [bgt::figures $out]
    puts "psrr bench at tt, 27 C (exit $rc):\n$out"
    set rc
} -result 0

# a 10 mV, 100 Hz ripple on VDD through two periods; the fourier of the
# second period against the ac figure. 6 dB would be a factor of 2
test bandgap_psrr-2.2 {psrr_100hz_db agrees within 0.5 dB with a transient of a 10 mV ripple at 100 Hz} -body {
    set settings [bgt::settings 27 1.8]
    set source "dc 1.8 sin(1.8 $pst::ripple $pst::frequency)"
    set saved [array get ::env]
    dict for {k v} $settings { set ::env($k) $v }
    lassign [bg::setup 1.8 $source] settings top units
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set period [expr {1.0 / $pst::frequency}]
    set control [list "tran 10u [expr {2 * $period}] 0 20u" "fourier $pst::frequency v(vref)"]
    set deck [bg::deck "bandgap psrr check: a ripple of $pst::ripple V at $pst::frequency Hz on VDD at tt, 27 C" $settings $top $units 1.8 $control]
    lassign [bg::attempt $settings ripple $deck] out failure
    if {$failure ne ""} { error $failure }
    set amplitude [pst::fundamental $out $pst::frequency]
    set ripple_db [expr {20 * log10($amplitude / $pst::ripple)}]
    set ac_db [dict get $::pst::figures psrr_100hz_db]
    puts [format "psrr at 100 Hz: ac %.3f dB, transient %.3f dB (VREF ripple %.4g V)" $ac_db $ripple_db $amplitude]
    expr {abs($ac_db - $ripple_db) < 0.5}
} -result 1

test bandgap_psrr-1.2 {an empty or a cut log fails the psrr bench} -body {
    set empty [bgt::faked psrr [file join $bgt::cases empty.out]]
    set cut [bgt::faked psrr [file join $bgt::cases op_cut.out]]
    list [lindex $empty 0] [lindex $cut 0] [string match "psrr: the analyses ran at*" [lindex $empty 1]]
} -result {1 1 1}
