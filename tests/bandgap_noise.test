source [file join $::dt::root benches bandgap bench.tcl]
source [file join $::dt::root tests bandgap_lib.tcl]
source [file join $::dt::root benches bandgap noise.tcl]

namespace eval bgt {
    variable boltzmann 1.380649e-23
    variable kelvin    300.15
}

proc bgt::near {a b share} { expr {abs($a - $b) <= $share * abs($b)} }

# integration

test bandgap_noise-1.1 {a flat density of 4 nV/sqrt(Hz) integrates to 4 nV x sqrt(9.9 Hz) from 0.1 to 10 Hz} -body {
    set want [expr {4e-9 * sqrt(9.9)}]
    set table [bgt::sweep [lmap k {0 1 2 3 4} {expr {0.1 * pow(10, $k / 2.0)}}] {expr {4e-9}}]
    list [bgt::near [noise::power_law 1 4e-9 3 4e-9 0.1 10] $want 1e-12] [bgt::near [noise::integrate $table] $want 1e-12]
} -result {1 1}

# 10 nV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f): 1e-16 V2 x ln(100)
test bandgap_noise-1.2 {a 1/f power density integrates to d(1 Hz) x sqrt(ln 100) from 0.1 to 10 Hz} -body {
    set want [expr {1e-8 * sqrt(log(100))}]
    set table [bgt::sweep [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {0.1 * pow(10, $k / 5.0)}}] {expr {1e-8 / sqrt($x)}}]
    list [bgt::near [noise::power_law 1 1e-8 10 [expr {1e-8 / sqrt(10)}] 0.1 10] $want 1e-12] \
         [bgt::near [noise::power_law 0.1 [expr {1e-8 / sqrt(0.1)}] 10 [expr {1e-8 / sqrt(10)}] 0.1 10] $want 1e-12] \
         [bgt::near [noise::integrate $table] $want 1e-12]
} -result {1 1 1}

# 10 nV/sqrt(Hz) at 1 Hz rising as sqrt(f): 1e-16 V2 x (100 - 0.01) / 2
test bandgap_noise-1.3 {a power density rising as f integrates to d(1 Hz) x sqrt((10^2 - 0.1^2) / 2)} -body {
    set want [expr {1e-8 * sqrt((100 - 0.01) / 2)}]
    bgt::near [noise::power_law 1 1e-8 4 2e-8 0.1 10] $want 1e-12
} -result 1

test bandgap_noise-1.4 {the power law refuses a density or frequency that is not positive, and one frequency twice} -body {
    list [catch {noise::power_law 1 0 10 1e-9 0.1 10} msg] $msg [catch {noise::power_law 1 1e-9 10 1e-9 0.1 nan} msg] $msg \
         [catch {noise::power_law 1 1e-9 1 2e-9 0.1 10} msg] $msg
} -result {1 {the power law takes positive numbers, not d1 = 0.0} 1 {the power law's fb 'nan' is not a number} 1 {the power law needs two frequencies, not 1.0 twice}}

# the units of ngspice's noise output

# a 1 kohm resistor into 1 nF at 27 C: sqrt(4kTR) = 4.0714 nV/sqrt(Hz) far
# below the pole, and sqrt(kT/C) = 2.0357 uV over all. squared units would
# read 1.66e-17 and 4.14e-12
test bandgap_noise-2.1 {the known-answer deck: onoise_spectrum in V/sqrt(Hz), onoise_total in V} -body {
    set dir [dict get [bgt::settings 27 1.8] SIGNOFF_DIR]
    file copy -force [file join $bgt::cases noise_rc.sp] $dir
    set out [pdrs0::ngspice [file join $dir noise_rc.sp] $bg::init]
    set thermal [expr {sqrt(4 * $bgt::boltzmann * $bgt::kelvin * 1e3)}]
    set table [noise::spectrum $out]
    set band [noise::total $out $table]
    set whole [bg::figure $out whole]
    puts [format "known-answer deck: %.6g V/sqrt(Hz) at 1 Hz against %.6g; %.6g V in the band against %.6g; %.6g V in all against %.6g" \
              [bg::at $table 1] $thermal $band [expr {$thermal * sqrt(9.9)}] $whole [expr {sqrt($bgt::boltzmann * $bgt::kelvin / 1e-9)}]]
    list [bgt::near [bg::at $table 0.1] $thermal 1e-4] [bgt::near [bg::at $table 1] $thermal 1e-4] [bgt::near [bg::at $table 10] $thermal 1e-4] \
         [bgt::near $band [expr {$thermal * sqrt(9.9)}] 1e-4] [bgt::near $whole [expr {sqrt($bgt::boltzmann * $bgt::kelvin / 1e-9)}] 1e-3]
} -result {1 1 1 1 1}

# per-device output

test bandgap_noise-3.1 {a device goes to its instance path, an arrayed instance to its array} -body {
    lmap name {m.xdut.xptat3.xloadb_4.msky130_fd_pr__nfet_01v8 q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40
               r.xdut.xcore.xr1_8.x0.rbody d.xdut.xcore.xr3_12.xd0.dsky130_fd_pr__model__parasitic__diode_pd2nw} {
        noise::group $name
    }
} -result {xdut.xptat3.xloadb xdut.xcore.xq1 xdut.xcore.xr1 xdut.xcore.xr3}

test bandgap_noise-3.2 {components split from their devices after a dot or an underscore} -body {
    set out "onoise_total = 5e-06\nonoise_total.m.xa.mn = 3e-06\nonoise_total.m.xa.mn.1overf = 2e-06\nonoise_total.m.xa.mn.id = 1e-06\n"
    append out "onoise_total_q.xb.qp = 4e-06\nonoise_total_q.xb.qp_1overf = 4e-06\n"
    lassign [noise::devices $out] devices components
    lassign [noise::shares $out 5e-6] groups flicker
    list [lmap {name value} $devices {format "%s %g" $name $value}] [lmap {name value} $components {format "%s %g" $name $value}] [lmap row $groups {format "%s %d %.2f" {*}$row}] [format %.2f $flicker]
} -result {{{m.xa.mn 3e-06} {q.xb.qp 4e-06}} {{1overf 2e-06} {id 1e-06} {1overf 4e-06}} {{xb 1 64.00} {xa 1 36.00}} 80.00}

test bandgap_noise-3.3 {devices that do not add up to the total, no 1/f term, a negative device and no device fail} -body {
    set out "onoise_total.m.xa.mn = 3e-06\nonoise_total_q.xb.qp = 4e-06\n"
    list [catch {noise::shares $out 6e-6} msg] $msg [catch {noise::shares $out 5e-6} msg] $msg \
         [catch {noise::devices "onoise_total_q.xb.qp = -4e-06\n"} msg] $msg [catch {noise::devices "onoise_total = 5e-06\n"} msg] $msg
} -result {1 {the devices add up to 5e-06 V, not to onoise_total, 6e-06 V} 1 {no device has a 1overf term in the ngspice output} 1 {the noise of q.xb.qp is -4e-06 V, negative} 1 {no line of onoise_total for a device in the ngspice output}}

# the bench at tt

test bandgap_noise-4.1 {the noise bench at tt, 27 C, 1.8 V runs clean and prints every figure} -body {
    lassign [bgt::bench noise [bgt::settings 27 1.8]] rc out ::bgt::noise_dir
    set ::bgt::noise_figures [bgt::figures $out]
    puts "noise bench at tt, 27 C, 1.8 V (exit $rc):\n$out"
    list $rc [lsort [dict keys $::bgt::noise_figures]]
} -result {0 {density_0p1hz_nv density_10hz_nv density_1hz_nv flicker_pct junction_max_a vn_uv}}

# the spectrum at tt is flicker noise: the density falls 3.150 and 3.131
# times over the two decades, against sqrt(10) = 3.162 for 1/f. one power
# law through the two ends then integrates it within 0.2 % at tt, and 15 %
# still catches a factor of 2 in power (41 % in rms)
test bandgap_noise-4.2 {vn_uv compared once with the spectrum integrated by hand at two points} -body {
    set f $::bgt::noise_figures
    set hand [expr {1e-3 * [noise::power_law 0.1 [dict get $f density_0p1hz_nv] 10 [dict get $f density_10hz_nv] 0.1 10]}]
    puts [format "vn_uv %.6g; a power law through 0.1 and 10 Hz %.6g uV" [dict get $f vn_uv] $hand]
    bgt::near [dict get $f vn_uv] $hand 0.15
} -result 1

test bandgap_noise-4.3 {the bench's spectrum holds 21 points from 0.1 to 10 Hz, none of them negative} -body {
    set table [noise::spectrum [bgt::slurp [file join $::bgt::noise_dir noise.out]]]
    list [llength $table] [lindex $table 0 0] [lindex $table end 0] [llength [lmap row $table {if {[lindex $row 1] > 0} {set row} else continue}]]
} -result {21 0.1 10.0 21}

# the log of 4.1, its stepping lines taken out, through the fake ngspice
proc bgt::noise_log {} {
    set lines [split [bgt::slurp [file join $::bgt::noise_dir noise.out]] \n]
    return [join [lsearch -all -inline -not -regexp $lines {(?i)gmin stepping|source stepping|transient op}] \n]
}

proc bgt::noise_faked {name text} {
    set file [file join $bgt::scratch noise_$name.out]
    bgt::spit $file $text
    return [bgt::faked noise $file]
}

test bandgap_noise-5.1 {the bench passes its own log} -body {
    lindex [bgt::noise_faked clean [bgt::noise_log]] 0
} -result 0

test bandgap_noise-5.2 {a log with no spectrum, a cut, garbled, nan or negative density, or no onoise_total fails} -body {
    set clean [bgt::noise_log]
    if {![regexp -line {^10\t(\S+)\t(\S+)\t?$} $clean row frequency density]} { error "no row 10 in the log" }
    if {![regexp -line {^onoise_total = \S+$} $clean total]} { error "no onoise_total in the log" }
    set cases [dict create \
        none    [regsub -line {^Index\s+frequency\s+onoise_spectrum\s*$} $clean ""] \
        cut     [regsub -all -line {^(1[1-9]|20)\t.*$} $clean ""] \
        garbled [string map [list $row "10\t$frequency\t[string map {e-0 x-0} $density]\t"] $clean] \
        nan     [string map [list $row "10\t$frequency\tnan\t"] $clean] \
        negative [string map [list $row "10\t$frequency\t-$density\t"] $clean] \
        total   [string map [list $total ""] $clean]]
    set out {}
    dict for {name text} $cases {
        lassign [bgt::noise_faked $name $text] rc msg
        lappend out $name $rc [lindex [split $msg \n] end]
    }
    set out
} -match glob -result {none 1 {noise: 0 tables of onoise_spectrum against frequency in the ngspice output, not 1} cut 1 {noise: the spectrum has 11 points, not the 21 from 0.1 to 10 Hz} garbled 1 {noise: onoise_spectrum in row 10 '*' is not a number} nan 1 {noise: onoise_spectrum in row 10 'nan' is not a number} negative 1 {noise: the density at 1.0 Hz is -* V/sqrt(Hz), not positive} total 1 {noise: 0 lines 'onoise_total = number' in the ngspice output, not 1}}

# a total in V2 where the spectrum is in V/sqrt(Hz), or a device's
# thermal noise negative as the kit gives a fully-on nfet_g5v0d10v5
test bandgap_noise-5.3 {a total squared or a device's noise negative fails} -body {
    set clean [bgt::noise_log]
    if {![regexp -line {^onoise_total = (\S+)$} $clean line total]} { error "no onoise_total in the log" }
    if {![regexp -line {^(onoise_total_q\.xdut\.xcore\.xq1\.\S+_1overf) = (\S+)$} $clean device name value]} { error "no flicker line of Q1 in the log" }
    set squared [string map [list $line [format "onoise_total = %.10e" [expr {$total * $total}]]] $clean]
    set negative [string map [list $device "$name = -$value"] $clean]
    set out {}
    foreach {name text} [list squared $squared negative $negative] {
        lassign [bgt::noise_faked $name $text] rc msg
        lappend out $rc [lindex [split $msg \n] end]
    }
    set out
} -match glob -result {1 {noise: onoise_total, * V, is not the integral of its spectrum, * V} 1 {noise: the noise of q.xdut.xcore.xq1.*_1overf is -* V, negative}}

# the command, short of a simulation

test bandgap_noise-6.1 {the bench fails when any SIGNOFF_* variable is missing, and names it} -body {
    set out {}
    foreach v $bgt::vars {
        set settings [bgt::settings 27 1.8]
        dict unset settings $v
        lassign [bgt::bench noise $settings] rc msg
        if {!$rc || ![string match "noise: $v is not set*" $msg]} { lappend out "noise without $v: $rc $msg" }
    }
    set out
} -result {}

test bandgap_noise-6.2 {a netlist with one R3 unit fewer than sizes.tcl counts fails the bench} -body {
    set n [regsub -line {^Xr3_dummy_top1 .*$} [bgt::slurp [bgt::netlist]] "" short]
    if {$n != 1} { error "no unit to remove" }
    set file [file join $bgt::scratch short.spice]
    bgt::spit $file $short
    lrange [bgt::bench noise [dict replace [bgt::settings 27 1.8] SIGNOFF_NETLIST $file]] 0 1
} -result [list 1 "noise: found [expr {[bg::expected_units [bg::sizes]] - 1}] units of res_generic_pd, expected [bg::expected_units [bg::sizes]]"]

cleanupTests
