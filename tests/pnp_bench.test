namespace eval pnpb {
    variable root    $::dt::root
    variable scratch [file normalize $doric::build]
    variable bench   [file join $root benches primitives pnp.sp]
    variable cell    [file join $root build spice pnp_w3p40_n8.spice]
    variable cases   [file join $root tests cases]
    # VT at 300.15 K from k/q, mV: 25.865 mV, VT ln 8 = 53.785 mV
    variable vt_mv    [expr {1.380649e-23 / 1.602176634e-19 * 300.15 * 1e3}]
    variable ideal_mv [expr {$vt_mv * log(8)}]
    # 1.5 mV holds the model's +0.82 mV and none of 1:7 (2.70 mV below),
    # 1:9 (3.92 mV above) or a factor of 2 in the current ratio (18 mV)
    variable bound_mv 1.5
    variable runs 0
}

proc pnpb::slurp {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

# kit models file by file, as signoff loads them: about 0.1 s a run,
# against 7 to 8 s through .lib
proc pnpb::models {section} {
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out {}
    set in 0
    foreach line [split [pnpb::slurp [file join $dir sky130.lib.spice]] \n] {
        if {[regexp "^\\.lib $section\\s*\$" $line]} {
            set in 1
        } elseif {$in && [string match .endl* $line]} {
            return [join $out \n]
        } elseif {$in && [regexp {^\.include\s+"?([^"\s]+)} $line -> f]} {
            lappend out ".include [file join $dir $f]"
        } elseif {$in && [string match .* $line]} {
            lappend out $line
        }
    }
    error "the kit's combined library has no section $section"
}

# title, tt models, 27 C, cells, bench body
proc pnpb::deck {bench_text cells} {
    set body [join [lrange [split $bench_text \n] 1 end] \n]
    return "* pnp bench, run by the tests at tt, 27 C\n[pnpb::models tt]\n.temp 27\n$cells\n$body\n"
}

# ngspice batch run
proc pnpb::ngspice {deck_text {cmd ngspice}} {
    variable scratch
    variable runs
    file mkdir $scratch
    set file [file join $scratch run[incr runs].sp]
    set fh [open $file w]
    puts -nonewline $fh $deck_text
    close $fh
    # .spiceinit through SPICE_USERINIT_DIR: one thread and the kit's
    # expression syntax, as signoff sets them
    set init [open [file join $scratch .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(SPICE_USERINIT_DIR) $scratch
    set rc [catch {exec -ignorestderr -- $cmd -b $file 2>@1} out opts]
    array unset ::env OMP_NUM_THREADS
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] on $file: [pnpb::first_error $out]"
        }
        error "ngspice could not be run as '$cmd': $out"
    }
    set bad [pnpb::first_error $out]
    if {$bad ne ""} {
        error "ngspice reported an error on $file: $bad"
    }
    return $out
}

# first error line, or ""
proc pnpb::first_error {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|PPerror|aborted|interrupted due to error|Timestep too small|no such command|is not available|Unable to open|^Too (few|many) parameters} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the one line 'NAME = number'
proc pnpb::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[dt::re $name]\\s*=(.*)\$" $line -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] == 0} {
        error "no line '$name = number' in the output"
    }
    if {[llength $found] > 1} {
        error "[llength $found] lines '$name = ...' in the output: [join $found {, }]"
    }
    set v [lindex $found 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || abs(double($v)) > 1e30} {
        error "the line '$name = $v' holds no number"
    }
    return [expr {double($v)}]
}

# dveb_mv of the bench
proc pnpb::measure {bench_file cells {cmd ngspice}} {
    return [pnpb::figure [pnpb::ngspice [pnpb::deck [pnpb::slurp $bench_file] $cells] $cmd] dveb_mv]
}

# within the bound of VT ln 8
proc pnpb::physics {dveb} {
    variable ideal_mv
    variable bound_mv
    set off [expr {$dveb - $ideal_mv}]
    if {abs($off) <= $bound_mv} { return ok }
    return [format "dveb_mv = %.3f mV is %+.3f mV from VT ln 8 = %.3f mV (bound %.1f mV)" $dveb $off $ideal_mv $bound_mv]
}

# 1:7 and 1:9 variants
proc pnpb::variant {cells ratio} {
    switch -- $ratio {
        7 { set n [regsub -line -nocase {^(XQ2_\S+\s+VSS\s+VSS\s+)E2(\s)} $cells {\1VSS\2} out] }
        9 { set n [regsub -line -nocase {^(XD\S+\s+VSS\s+VSS\s+)VSS(\s)} $cells {\1E2\2} out] }
    }
    if {$n != 1} { error "the netlist has no unit to change for 1:$ratio" }
    return $out
}

# the bench on the built array

test pnp_bench-1.1 {the bench loads no models and no cells of its own, so that signoff's are simulated} -body {
    set own {}
    foreach line [split [pnpb::slurp $pnpb::bench] \n] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|subckt|temp)\M} $line]} { lappend own $line }
    }
    set own
} -result {}

test pnp_bench-1.2 {the bench instantiates the array by name and prints dveb_mv} -body {
    set text [pnpb::slurp $pnpb::bench]
    list [regexp -line -nocase {^Xdut\s+e1\s+e2\s+0\s+pnp_w3p40_n8\s*$} $text] \
         [regexp -line {^\s*print\s+dveb_mv\s*$} $text]
} -result {1 1}

# 100 nA in each emitter port: 12.5 nA in each of Q2's eight units, VT ln 8
# ideally. this file's run at tt read 54.605 mV, +0.82 mV; signoff's
# schematic and extracted runs read 54.605, 54.647 and 54.556 mV at tt, ss
# and ff
test pnp_bench-2.1 {at tt and 27 C the built 1:8 array reads VT ln 8 within 1.5 mV} -body {
    set cells [pnpb::slurp $pnpb::cell]
    set ::pnpb::tt_mv [pnpb::measure $pnpb::bench $cells]
    puts [format "pnp bench at tt, 27 C: dveb_mv = %.3f mV; VT ln 8 = %.3f mV; the model departs by %+.3f mV" \
              $::pnpb::tt_mv $pnpb::ideal_mv [expr {$::pnpb::tt_mv - $pnpb::ideal_mv}]]
    pnpb::physics $::pnpb::tt_mv
} -result ok

test pnp_bench-2.2 {the figure lies inside the row pnp_ratio, 53.5 to 55.7 mV} -body {
    expr {$::pnpb::tt_mv >= 53.5 && $::pnpb::tt_mv <= 55.7}
} -result 1

# 1:7 and 1:9 read 51.09 and 57.71 mV here
test pnp_bench-2.3 {a 1:7 array fails the physics bound} -body {
    set dveb [pnpb::measure $pnpb::bench [pnpb::variant [pnpb::slurp $pnpb::cell] 7]]
    puts [format "pnp bench, 1:7 variant at tt: dveb_mv = %.3f mV" $dveb]
    string match "*from VT ln 8*" [pnpb::physics $dveb]
} -result 1

test pnp_bench-2.4 {a 1:9 array fails the physics bound} -body {
    set dveb [pnpb::measure $pnpb::bench [pnpb::variant [pnpb::slurp $pnpb::cell] 9]]
    puts [format "pnp bench, 1:9 variant at tt: dveb_mv = %.3f mV" $dveb]
    string match "*from VT ln 8*" [pnpb::physics $dveb]
} -result 1

# VT ln 4 or VT ln 16, 18 mV off
test pnp_bench-2.5 {the bound catches a factor of 2 either way} -body {
    list [pnpb::physics [expr {2 * $pnpb::ideal_mv}]] [pnpb::physics [expr {$pnpb::ideal_mv / 2}]]
} -match glob -result {{*from VT ln 8*} {*from VT ln 8*}}

# second simulation: single units

test pnp_bench-3.1 {one unit at 100 nA against one at 12.5 nA gives the bench's figure within 0.1 mV} -body {
    set deck "single units of pnp_05v5_W3p40L3p40 at the bench's unit currents
Vsup sup 0 1.8
Ia sup ea 100n
Ib sup eb 12.5n
Xa 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
Xb 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
op
let unit_dveb_mv = 1000 * (v(ea) - v(eb))
print unit_dveb_mv
.endc
.end
"
    set unit [pnpb::figure [pnpb::ngspice [pnpb::deck $deck ""]] unit_dveb_mv]
    puts [format "single units at tt, 27 C: unit_dveb_mv = %.3f mV; the bench less this: %+.4f mV" \
              $unit [expr {$::pnpb::tt_mv - $unit}]]
    expr {abs($::pnpb::tt_mv - $unit) < 0.1}
} -result 1

# no figure, no pass

test pnp_bench-4.1 {a made-up command name in place of ngspice fails the measurement} -body {
    list [catch {pnpb::measure $pnpb::bench [pnpb::slurp $pnpb::cell] nongspice_cmd} msg] $msg
} -match glob -result {1 {ngspice could not be run*}}

test pnp_bench-4.2 {a PATH without ngspice fails the measurement} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [file join $pnpb::scratch no_tools]
} -body {
    list [catch {pnpb::measure $pnpb::bench [pnpb::slurp $pnpb::cell]} msg] $msg
} -cleanup {
    set ::env(PATH) $saved_path
} -match glob -result {1 {ngspice could not be run*}}

test pnp_bench-4.3 {a deck that ngspice stops on (an unknown cell) fails the measurement} -body {
    list [catch {pnpb::measure [file join $pnpb::cases pnp_bad_cell.sp] [pnpb::slurp $pnpb::cell]} msg] $msg
} -match glob -result {1 {ngspice exited with 1*unknown subckt*}}

test pnp_bench-4.4 {a control-script error, on which ngspice exits 0, fails the measurement} -body {
    list [catch {pnpb::measure [file join $pnpb::cases pnp_bad_let.sp] [pnpb::slurp $pnpb::cell]} msg] $msg
} -match glob -result {1 {ngspice reported an error*}}

test pnp_bench-4.5 {a clean run that prints no dveb_mv line fails the measurement} -body {
    list [catch {pnpb::measure [file join $pnpb::cases pnp_no_figure.sp] [pnpb::slurp $pnpb::cell]} msg] $msg
} -match glob -result {1 {no line 'dveb_mv = number'*}}

test pnp_bench-4.6 {a missing cell netlist fails the measurement} -body {
    catch {pnpb::measure $pnpb::bench [pnpb::slurp [file join $pnpb::scratch no_such.spice]]}
} -result 1

# reading the figure

test pnp_bench-5.1 {one line 'dveb_mv = number' reads as its value} -body {
    pnpb::figure "Note: x\ndveb_mv = 5.4605487135e+01\nv(e1) = 0.6" dveb_mv
} -result 54.605487135

test pnp_bench-5.2 {a garbled number fails} -body {
    list [catch {pnpb::figure "dveb_mv = 5.46e+01x" dveb_mv} msg] $msg
} -match glob -result {1 {*holds no number}}

test pnp_bench-5.3 {nan, inf and an empty value fail} -body {
    lmap v {nan inf {} 1e400} { catch {pnpb::figure "dveb_mv = $v" dveb_mv} }
} -result {1 1 1 1}

test pnp_bench-5.4 {no line fails, and a longer name is not the figure} -body {
    list [catch {pnpb::figure "x = 1\ndveb_mv_old = 54.6\nmy_dveb_mv = 54.6" dveb_mv} msg] $msg
} -match glob -result {1 {no line*}}

test pnp_bench-5.5 {two lines fail, in both orders of their values} -body {
    list [catch {pnpb::figure "dveb_mv = 54.6\ndveb_mv = 51.2" dveb_mv}] \
         [catch {pnpb::figure "dveb_mv = 51.2\ndveb_mv = 54.6" dveb_mv}]
} -result {1 1}

test pnp_bench-5.6 {an ngspice error line in a run's output is found} -body {
    list [pnpb::first_error "Note: ok\nError: unknown subckt: xdut\n"] [pnpb::first_error "Note: ok\ndveb_mv = 54.6\n"]
} -result {{Error: unknown subckt: xdut} {}}

cleanupTests
