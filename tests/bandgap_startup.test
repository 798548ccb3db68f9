source [file join $::dt::root benches bandgap bench.tcl]
source [file join $::dt::root tests bandgap_lib.tcl]
source [file join $::dt::root benches bandgap startup.tcl]

namespace eval sut {
    variable window {0.55 0.70}
}

# a waveform from {t v} knots, the last at 1 ms, shifted by t0
proc sut::wave {knots {t0 0.0}} {
    set out {}
    foreach {t v} $knots { lappend out [list [expr {$t + $t0}] $v] }
    return $out
}

# 0.70 V at 40 us, then down to 0.62 V: band 6.2 mV, edge 0.6262 V, crossed
# between 0.640 V at 60 us and 0.626 V at 80 us at 60 + 20 x 13.8 / 14 us
proc sut::settling {{final 0.62}} {
    set scale [expr {$final / 0.62}]
    set knots {}
    foreach {t v} {0 0 40e-6 0.70 60e-6 0.64 80e-6 0.626 100e-6 0.62 500e-6 0.62 1e-3 0.62} {
        lappend knots $t [expr {$v * $scale}]
    }
    return $knots
}

proc sut::us {s} { return [format %.4f [expr {$s * 1e6}]] }

# settling read
test bandgap_startup-1.1 {a waveform that never starts reads the whole transient} -body {
    list [sut::us [bg::settle [sut::wave {0 0 500e-6 0 1e-3 0}] 0 1e-3 $sut::window]] \
         [sut::us [bg::settle [sut::wave {0 0 10e-6 0.22 1e-3 0.22}] 0 1e-3 $sut::window]]
} -result {1000.0000 1000.0000}

test bandgap_startup-1.2 {one that settles at 0.62 V reads its last exit from the 1 % band, as read by hand} -body {
    set hand [expr {60 + 20 * (0.64 - 0.6262) / (0.64 - 0.626)}]
    list [sut::us [bg::settle [sut::wave [sut::settling]] 0 1e-3 $sut::window]] [format %.4f $hand]
} -result {79.7143 79.7143}

test bandgap_startup-1.3 {a value rising into the band from below reads its crossing of the lower edge} -body {
    set knots {0 0 60e-6 0.60 80e-6 0.614 100e-6 0.62 1e-3 0.62}
    set hand [expr {60 + 20 * (0.60 - 0.6138) / (0.60 - 0.614)}]
    list [sut::us [bg::settle [sut::wave $knots] 0 1e-3 $sut::window]] [format %.4f $hand]
} -result {79.7143 79.7143}

test bandgap_startup-1.4 {a settled value outside the vref window reads the whole transient, on either side and just past each limit} -body {
    set out {}
    foreach final {0.75 0.50 0.7001 0.5499 0.6999 0.5501} {
        lappend out [sut::us [bg::settle [sut::wave [sut::settling $final]] 0 1e-3 $sut::window]]
    }
    lmap v $out { expr {$v == 1000.0 ? "whole" : "read"} }
} -result {whole whole whole whole read read}

test bandgap_startup-1.5 {case 2 counts from the switch's opening, and points before it are not read} -body {
    set knots [concat {-5e-6 0.1} [sut::settling]]
    sut::us [bg::settle [sut::wave $knots 10e-6] 10e-6 1.01e-3 $sut::window]
} -result 79.7143

test bandgap_startup-1.6 {an exit in the last tenth of the transient reads the whole transient; one just before it reads its time} -body {
    set late [sut::wave {0 0 40e-6 0.62 899e-6 0.62 901e-6 0.70 903e-6 0.62 1e-3 0.62}]
    set early [sut::wave {0 0 40e-6 0.62 890e-6 0.62 892e-6 0.70 894e-6 0.62 1e-3 0.62}]
    list [sut::us [bg::settle $late 0 1e-3 $sut::window]] [expr {[bg::settle $early 0 1e-3 $sut::window] < 900e-6}]
} -result {1000.0000 1}

# with the point at 600 us inside, the last exit is the rise from 0 V at 0 to
# 0.62 V at 40 us, crossing 0.6138 V at 40 x 0.6138 / 0.62 = 39.6 us
test bandgap_startup-1.7 {a point just outside the band is an exit, one just inside is not} -body {
    set out {}
    foreach v {0.626262 0.626138} {
        lappend out [sut::us [bg::settle [sut::wave [list 0 0 40e-6 0.62 600e-6 $v 1e-3 0.62]] 0 1e-3 $sut::window]]
    }
    list [expr {[lindex $out 0] > 600}] [lindex $out 1]
} -result {1 39.6000}

test bandgap_startup-1.8 {a transient that stops short, or has fewer than two points, fails} -body {
    list [catch {bg::settle [sut::wave {0 0 500e-6 0.62}] 0 1e-3 $sut::window} msg] $msg \
         [catch {bg::settle [sut::wave {1e-3 0.62}] 0 1e-3 $sut::window} msg] $msg
} -result {1 {the transient ends at 0.0005 s, not at 1e-3 s} 1 {the transient has 1 points after 0 s}}

test bandgap_startup-1.9 {the window is the vref row of the locked limits} -body {
    bg::window
} -result {0.55 0.70}

# the worse case
test bandgap_startup-2.1 {the worse of two cases is the longer, in both orders} -body {
    list [startup::worse {ramp 6.5e-5 hold 5.7e-5}] [startup::worse {hold 5.7e-5 ramp 6.5e-5}] \
         [startup::worse {ramp 5.7e-5 hold 1e-3}] [startup::worse {hold 1e-3 ramp 5.7e-5}]
} -result {{ramp 6.5e-5} {ramp 6.5e-5} {hold 0.001} {hold 0.001}}

test bandgap_startup-2.2 {no case, or a garbled time, fails} -body {
    list [catch {startup::worse {}} msg] $msg [catch {startup::worse {ramp 6.5e-5 hold 5.x7e-5}} msg] $msg
} -result {1 {no case gave a settling time} 1 {the settling time of case hold '5.x7e-5' is not a number}}

# the bench on outputs it must refuse
test bandgap_startup-3.1 {an empty or a cut log fails the startup bench} -body {
    set empty [bgt::faked startup [file join $bgt::cases empty.out]]
    set cut [bgt::faked startup [file join $bgt::cases op_cut.out]]
    list [lindex $empty 0] [lindex $cut 0] [string match "startup: case ramp ran at*" [lindex $empty 1]]
} -result {1 1 1}
