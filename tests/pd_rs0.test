source [file join $::dt::root benches pd_rs0.tcl]

namespace eval pdt {
    variable root    $::dt::root
    variable scratch [file normalize $doric::build]
    variable cases   [file join $root tests cases]
    variable script  [file join $root benches pd_rs0.tcl]
    variable runs 0
    # .spiceinit lines of signoff's own runs
    variable init {"set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"}
    # four units of 1 x 1375 um at tt: weff = w + pfom_dw (sw_activecd is 0
    # at tt), 197 ohm/sq
    variable hand_ohm [expr {4 * 197.0 * 1375 / (1 + 0.004)}]
    variable nested_units {xbg.xp1.xr1 xbg.xp1.xr2 xbg.xp2.xr1 xbg.xp2.xr2}
}

proc pdt::slurp {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

# kit models file by file, as signoff loads them
proc pdt::models {section} {
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out {}
    set in 0
    foreach line [split [pdt::slurp [file join $dir sky130.lib.spice]] \n] {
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

# title, tt models, 27 C, circuit, control lines; one run folder a deck
proc pdt::run {circuit control} {
    variable scratch
    variable runs
    variable init
    set dir [file join $scratch run[incr runs]]
    file mkdir $dir
    set deck [file join $dir deck.sp]
    set fh [open $deck w]
    puts $fh "* pd_rs0 test run $runs at tt, 27 C\n[pdt::models tt]\n.temp 27\n$circuit\n.control\n$control\n.endc\n.end"
    close $fh
    return [pdrs0::ngspice $deck $init]
}

# the one line 'NAME = number'
proc pdt::figure {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines '$name = ...' in the output, not 1" }
    set v [lindex $found 1]
    if {![regexp $pdrs0::number $v]} { error "the line '$name = $v' holds no number" }
    return [expr {double($v)}]
}

# resistance of the chain read from the divider, ohm
proc pdt::chain_ohm {output} {
    set vb [pdt::figure $output vb]
    if {$vb <= 0} { return 1e30 }
    return [expr {1e6 * (0.7 / $vb - 1)}]
}

proc pdt::nested {} { return [pdt::slurp [file join $pdt::cases pd_nested.sp]] }

# exit status and output of the command
proc pdt::cli {args} {
    set rc [catch {exec -ignorestderr -- tclsh $pdt::script {*}$args 2>@1} out opts]
    if {$rc} {
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "tclsh could not be run: $out" }
        regsub {\nchild process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}

# units of a netlist

test pd_rs0-1.1 {the nested netlist gives its four units by their full paths} -body {
    pdrs0::units [pdt::nested] ""
} -result {xbg.xp1.xr1 xbg.xp1.xr2 xbg.xp2.xr1 xbg.xp2.xr2}

test pd_rs0-1.2 {a path reaches into the hierarchy, in any case} -body {
    list [pdrs0::units [pdt::nested] xbg] [pdrs0::units [pdt::nested] XBG.Xp2] \
         [pdrs0::units [pdt::nested] xbg.xp1.xr2]
} -result {{xbg.xp1.xr1 xbg.xp1.xr2 xbg.xp2.xr1 xbg.xp2.xr2} {xbg.xp2.xr1 xbg.xp2.xr2} xbg.xp1.xr2}

test pd_rs0-1.3 {two altermod lines a unit} -body {
    pdrs0::lines {xbg.xp1.xr1 x3}
} -result "altermod xbg.xp1.xr1.xd0:diodeint rs=0\naltermod xbg.xp1.xr1.xd1:diodeint rs=0\naltermod x3.xd0:diodeint rs=0\naltermod x3.xd1:diodeint rs=0"

test pd_rs0-1.4 {the count check passes on the right count} -body {
    pdrs0::check [pdrs0::units [pdt::nested] ""] 4
} -result 4

# netlists that must fail

test pd_rs0-2.1 {an empty netlist fails} -body {
    list [catch {pdrs0::units "" ""} msg] $msg
} -result {1 {the netlist is empty}}

test pd_rs0-2.2 {a .subckt without .ends fails} -body {
    list [catch {pdrs0::units [pdt::slurp [file join $pdt::cases pd_garbled.sp]] ""} msg] $msg
} -result {1 {.subckt pd_pair (line 2) has no .ends}}

test pd_rs0-2.3 {an .ends without .subckt and an X line with no subckt name fail} -body {
    list [catch {pdrs0::units "[pdt::nested]\n.ends pd_chain\n" ""} msg] $msg \
         [catch {pdrs0::units "[pdt::nested]\nXlost\n" ""} msg] $msg
} -result {1 {line 22: .ends with no .subckt} 1 {line 22: instance xlost names no subcircuit}}

test pd_rs0-2.4 {the nested netlist with one unit fewer fails the count} -body {
    set n [regsub -line {^Xr1 .*$} [pdt::nested] "" short]
    if {$n != 1} { error "no unit to remove" }
    list [catch {pdrs0::check [pdrs0::units $short ""] 4} msg] $msg
} -result {1 {found 2 units of res_generic_pd, expected 4}}

test pd_rs0-2.5 {a netlist with no res_generic_pd fails} -body {
    list [catch {pdrs0::units [pdt::slurp [file join $pdt::cases pd_none.sp]] ""} msg] $msg
} -result {1 {no instance of sky130_fd_pr__res_generic_pd under the top level}}

test pd_rs0-2.6 {a path that is not there fails} -body {
    list [catch {pdrs0::units [pdt::nested] xbg.xp3} msg] $msg
} -result {1 {no instance xbg.xp3 in .subckt pd_chain (path xbg.xp3)}}

test pd_rs0-2.7 {m or mult other than 1, on a unit or above it, fails} -body {
    set text [pdt::nested]
    lmap {from to} {{w=1 l=1375 ;} {w=1 l=1375 m=2 ;} {pd_pair m=1} {pd_pair mult=2}} {
        set n [regsub -line [dt::re $from] $text $to changed]
        if {$n != 1} { error "no '$from' to change" }
        list [catch {pdrs0::units $changed ""} msg] $msg
    }
} -result {{1 {instance xbg.xp1.xr1 has m=2; pd_rs0 takes m and mult of 1 only}} {1 {instance xbg.xp2 has mult=2; pd_rs0 takes m and mult of 1 only}}}

test pd_rs0-2.8 {a unit with other than three nodes fails} -body {
    set n [regsub -line {^Xr1 t1 mid nw } [pdt::nested] "Xr1 t1 mid " changed]
    if {$n != 1} { error "no unit to change" }
    list [catch {pdrs0::units $changed ""} msg] $msg
} -result {1 {line 6: unit xbg.xp1.xr1 has 2 nodes; sky130_fd_pr__res_generic_pd has 3 (t1 t2 b)}}

# the chain both ways. this file's run at tt read 0.33667 V (1079.17 kohm)
# with the lines and 9.0e-8 V (7.8e6 Mohm) without them
test pd_rs0-3.1 {with the lines the chain agrees with the hand value within 1 %} -body {
    set units [pdrs0::units [pdt::nested] ""]
    pdrs0::check $units 4
    set out [pdt::run [pdt::nested] "[pdrs0::lines $units]\nop\nlet vb = v(b)\nprint vb\n[pdrs0::probe $units]"]
    set r [pdt::chain_ohm $out]
    set imax [pdrs0::junction_max $out $units]
    puts [format "nested chain with the lines: %.2f kohm, hand %.2f kohm (%+.3f %%); largest junction current %.3g A" \
              [expr {$r / 1e3}] [expr {$pdt::hand_ohm / 1e3}] [expr {100 * ($r / $pdt::hand_ohm - 1)}] $imax]
    list [expr {abs($r / $pdt::hand_ohm - 1) < 0.01}] [pdrs0::judge $imax]
} -match glob -result {1 *}

test pd_rs0-3.2 {without the lines the chain reads more than a factor of 5 away} -body {
    set out [pdt::run [pdt::nested] "op\nlet vb = v(b)\nprint vb"]
    set r [pdt::chain_ohm $out]
    puts [format "nested chain without the lines: %.4g kohm, hand %.2f kohm" [expr {$r / 1e3}] [expr {$pdt::hand_ohm / 1e3}]]
    expr {$r > 5 * $pdt::hand_ohm || $r < $pdt::hand_ohm / 5}
} -result 1

# a reset undoes altermod, and the probe sees the card's rs again
test pd_rs0-3.3 {a deck whose lines are lost by a reset fails the junction check} -body {
    set units [pdrs0::units [pdt::nested] ""]
    set out [pdt::run [pdt::nested] "[pdrs0::lines $units]\nreset\nop\nlet vb = v(b)\nprint vb\n[pdrs0::probe $units]"]
    puts [format "nested chain, lines lost by a reset: %.4g kohm" [expr {[pdt::chain_ohm $out] / 1e3}]]
    set ::pdt::reset_out $out
    list [catch {pdrs0::judge [pdrs0::junction_max $out $units]} msg] $msg
} -result {1 {diode xbg.xp1.xr1.xd0 runs at rs = 9e-10, not 0: its altermod line is missing or was lost (a reset undoes them)}}

# the lost current passes no junction: [id] is gmin's 1 to 2 pA either way
test pd_rs0-3.4 {on the broken solution the junction currents alone stay under 1 nA, so rs is probed too} -body {
    set max 0.0
    foreach line [split $::pdt::reset_out \n] {
        if {[regexp {^@d\.\S+\[id\]\s*=\s*(\S+)} $line -> v] && abs($v) > $max} { set max [expr {abs($v)}] }
    }
    puts [format "largest |id| on the broken solution: %.3g A" $max]
    expr {$max > 0 && $max < $pdrs0::limit}
} -result 1

# reading the probe

proc pdt::probe_text {values} {
    set out "Note: op\n"
    set i 0
    foreach u {x1 x2} {
        foreach d {xd0 xd1} {
            lassign [pdrs0::probes $u $d] id rs
            append out "$id = [lindex $values $i]\n$rs = 0.0000000000e+00\n"
            incr i
        }
    }
    return $out
}

test pd_rs0-4.1 {junction_max picks the largest of unequal values in both orders} -body {
    list [pdrs0::junction_max [pdt::probe_text {-1e-15 -3e-12 2e-13 -4e-14}] {x1 x2}] \
         [pdrs0::junction_max [pdt::probe_text {-4e-14 2e-13 -3e-12 -1e-15}] {x1 x2}]
} -result {3e-12 3e-12}

test pd_rs0-4.2 {a missing probe line fails} -body {
    set text [pdt::probe_text {1e-15 1e-15 1e-15 1e-15}]
    set n [regsub -line {^@d\.x2\.xd1\..*$} $text "" short]
    if {$n != 1} { error "no line to remove" }
    list [catch {pdrs0::junction_max $short {x1 x2}} msg] $msg
} -match glob -result {1 {no probe line for @d.x2.xd1.*}}

test pd_rs0-4.3 {a garbled number and an unparsed probe line fail} -body {
    list [catch {pdrs0::junction_max [pdt::probe_text {1e-15 1.2e-1x 1e-15 1e-15}] {x1 x2}} msg] $msg \
         [catch {pdrs0::junction_max [pdt::probe_text {1e-15 nan 1e-15 1e-15}] {x1 x2}}] \
         [catch {pdrs0::junction_max [pdt::probe_text {1e-15 {} 1e-15 1e-15}] {x1 x2}} msg] $msg
} -match glob -result {1 {garbled number in the probe line*} 1 1 {unparsed probe line*}}

test pd_rs0-4.4 {the judge passes femtoamps and fails above 1 nA} -body {
    list [pdrs0::judge 2e-15] [catch {pdrs0::judge 1.1e-9} msg] $msg
} -result {2e-15 1 {the largest junction current, 1.1e-9 A, is above 1e-9 A}}

# the command

test pd_rs0-5.1 {the command exits non-zero on a missing file} -body {
    pdt::cli -expect 4 [file join $pdt::scratch no_such.sp]
} -match glob -result {1 {pd_rs0: can't read *no_such.sp*}}

test pd_rs0-5.2 {the command needs -expect and fails on a wrong count} -body {
    set f [file join $pdt::cases pd_nested.sp]
    list [pdt::cli $f] [pdt::cli -expect 5 $f]
} -result {{1 {pd_rs0: -expect N is required (the number of units)}} {1 {pd_rs0: found 4 units of res_generic_pd, expected 5}}}

test pd_rs0-5.3 {the command prints the lines of the units under -path} -body {
    pdt::cli -expect 2 -path xbg.xp2 [file join $pdt::cases pd_nested.sp]
} -result [list 0 [pdrs0::lines {xbg.xp2.xr1 xbg.xp2.xr2}]]

# the project's decks

test pd_rs0-6.1 {no deck under benches holds a hand-written altermod line} -body {
    set out {}
    foreach f [concat [glob -nocomplain benches/*/*.sp benches/*/*.cir]] {
        if {[regexp -nocase -line {^\s*altermod\M} [pdt::slurp $f]]} { lappend out $f }
    }
    set out
} -result {}

test pd_rs0-6.2 {each study deck that holds res_generic_pd marks where the lines and the probe go} -body {
    set out {}
    foreach f [lsort [glob benches/study/*.sp benches/study/*.cir]] {
        set text [pdt::slurp $f]
        if {[catch {pdrs0::units $text ""}]} continue
        if {![regexp -line {^\* pd_rs0 lines \d+$} $text] || ![regexp -line {^\* pd_rs0 probe$} $text]} {
            lappend out $f
        }
    }
    set out
} -result {}

test pd_rs0-6.3 {the study driver refuses a deck with no marks and one whose mark miscounts its units} -body {
    set out {}
    foreach {f want} {pd_unmarked.sp {*holds res_generic_pd (x3) and marks no place*}
                      pd_miscounted.sp {*found 1 units of res_generic_pd, expected 2*}} {
        set rc [catch {exec -ignorestderr -- tclsh [file join $pdt::root benches study run.tcl] [file join $pdt::cases $f] 2>@1} msg]
        if {!$rc || ![string match $want $msg]} { lappend out "$f: $msg" }
    }
    set out
} -result {}

# a loop that walks off its solution prints these with no error line
test pd_rs0-7.1 {the run's error check takes failed stepping, a singular matrix and a transient op, and passes a clean log} -body {
    list [pdrs0::first_error "Note: ok\nWarning: gmin stepping failed\n"] \
        [pdrs0::first_error "Warning: source stepping failed\n"] \
        [pdrs0::first_error "Warning: singular matrix:  check node x\n"] \
        [pdrs0::first_error "Warning: Transient op started\n"] \
        [pdrs0::first_error "Note: ok\nr_a_kohm = 1100.14\n"]
} -result {{Warning: gmin stepping failed} {Warning: source stepping failed} {Warning: singular matrix:  check node x} {Warning: Transient op started} {}}

# ngspice's order: dynamic gmin, true gmin, source stepping, transient op
test pd_rs0-7.2 {a failed dynamic gmin stepping passes only when the true gmin stepping after it completes} -body {
    set done "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nvref = 0.67\n"
    set cut "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    set source "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n"
    set value "Warning: Dynamic gmin stepping failed\nvref = 0.67\n"
    list [pdrs0::first_error $done] [pdrs0::first_error $cut] [pdrs0::first_error $source] [pdrs0::first_error $value] \
        [pdrs0::first_error "Note: Starting source stepping\nNote: Source stepping completed\n"]
} -result {{} {Warning: Dynamic gmin stepping failed} {Warning: True gmin stepping failed} {Warning: Dynamic gmin stepping failed} {Note: Starting source stepping}}

test pd_rs0-7.3 {a singular matrix passes only inside a gmin stepping that completes after it} -body {
    set inside "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a and b\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    set dynamic "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\n"
    set alone "Warning: singular matrix:  check nodes a and b\nvref = 0.67\n"
    set after "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nWarning: singular matrix:  check nodes a and b\n"
    list [pdrs0::first_error $inside] [pdrs0::first_error $dynamic] [pdrs0::first_error $alone] [pdrs0::first_error $after]
} -result {{} {} {Warning: singular matrix:  check nodes a and b} {Warning: singular matrix:  check nodes a and b}}

# ngspice 45's own words, as the bandgap's loop printed them here
test pd_rs0-7.4 {the transient op note is an error} -body {
    pdrs0::first_error "Note: Starting dynamic gmin stepping\nNote: Transient op started\nNote: Transient op finished successfully\n"
} -result {Note: Transient op started}

test pd_rs0-7.5 {a named log takes the output of a run that fails the error check} -body {
    set dir [file join $pdt::scratch log_case]
    file mkdir $dir
    set deck [file join $dir deck.sp]
    set fh [open $deck w]
    puts $fh "* log case\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\necho Note: Transient op started\n.endc\n.end"
    close $fh
    set log [file join $dir deck.out]
    file delete $log
    list [catch {pdrs0::ngspice $deck {} ngspice $log} msg] $msg [regexp -line {^v\(a\) = 1} [pdt::slurp $log]]
} -match glob -result {1 {ngspice reported an error on *: Note: Transient op started} 1}

# seen on the bandgap's tc run: "@...[rs] = 0.00000Note: Starting dynamic gmin stepping"
test pd_rs0-7.6 {a note on stderr in the middle of a printed line leaves the line whole} -body {
    set dir [file join $pdt::scratch split_case]
    file mkdir $dir
    set script [file join $dir split.sh]
    set fh [open $script w]
    puts $fh "#!/bin/sh\nprintf 'v(a) = 1.0'\nsleep 0.1\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\nsleep 0.1\nprintf '\\nv(b) = 2.0\\n'"
    close $fh
    file attributes $script -permissions 0755
    set deck [file join $dir deck.sp]
    set fh [open $deck w]
    puts $fh "* split case\n.end"
    close $fh
    set out [pdrs0::ngspice $deck {} $script]
    list [regexp -line {^v\(a\) = 1\.0$} $out] [regexp -line {^v\(b\) = 2\.0$} $out] [regexp -line {^Note: Starting dynamic gmin stepping$} $out]
} -result {1 1 1}

cleanupTests
