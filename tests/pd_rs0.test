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

proc pdt::case {name} { return [file join $pdt::cases $name] }

# files and first words of the logical lines of a netlist file
proc pdt::origins {file} {
    set f [file normalize $file]
    lmap entry [pdrs0::flatten [pdrs0::cards [pdt::slurp $f] $f] [file dirname $f] [file dirname $f] [list $f]] {
        lassign $entry where number line
        string cat [file tail $where] : [lindex $line 0]
    }
}

# chain resistance and largest junction current of a run with the lines
proc pdt::chain_run {circuit units} {
    set out [pdt::run $circuit "[pdrs0::lines $units]\nop\nlet vb = v(b)\nprint vb\n[pdrs0::probe $units]"]
    return [list [pdt::chain_ohm $out] [pdrs0::junction_max $out $units]]
}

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

test pd_rs0-3.5 {the chain read through two includes and a nested pd_pair agrees with the hand value within 1 %} -body {
    set top [pdt::case pd_include/top.sp]
    set units [pdrs0::file_units [list $top] ""]
    pdrs0::check $units 4
    lassign [pdt::chain_run ".include $top" $units] r imax
    puts [format "included chain with the lines: %.2f kohm, hand %.2f kohm (%+.3f %%); largest junction current %.3g A" \
              [expr {$r / 1e3}] [expr {$pdt::hand_ohm / 1e3}] [expr {100 * ($r / $pdt::hand_ohm - 1)}] $imax]
    list $units [expr {abs($r / $pdt::hand_ohm - 1) < 0.01}] [pdrs0::judge $imax]
} -match glob -result {{xbg.xp1.xr1 xbg.xp1.xr2 xbg.xp2.xr1 xbg.xp2.xr2} 1 *}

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
        if {[catch {pdrs0::units $text "" [file dirname $f]} msg]} {
            if {![string match "no instance of *" $msg]} { lappend out "$f: $msg" }
            continue
        }
        # the marks may stand in a file of the study that the deck includes
        set here [file normalize [file dirname $f]]
        foreach entry [pdrs0::flatten [pdrs0::cards $text ""] $here $here {}] {
            set from [lindex $entry 0]
            if {$from ne "" && [file dirname $from] eq $here && ![info exists seen($f,$from)]} {
                set seen($f,$from) 1
                append text \n [pdt::slurp $from]
            }
        }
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

test pd_rs0-6.4 {the study driver fails a deck without marks that does not read, and not as a deck without units} -body {
    set rc [catch {exec -ignorestderr -- tclsh [file join $pdt::root benches study run.tcl] [file join $pdt::cases pd_garbled.sp] 2>@1} msg]
    list $rc [string match {*pd_garbled.sp: .subckt pd_pair (line 2) has no .ends*} $msg]
} -result {1 1}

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

# .include and .lib

test pd_rs0-8.1 {a relative .include into a subfolder brings the units it holds} -body {
    set top [pdt::case pd_include/top.sp]
    set n [regsub -line {^\.include cells/chain\.sp$} [pdt::slurp $top] "" without]
    if {$n != 1} { error "no include to remove" }
    list [pdrs0::file_units [list $top] ""] [catch {pdrs0::units $without "" [file dirname $top]} msg] $msg
} -result {{xbg.xp1.xr1 xbg.xp1.xr2 xbg.xp2.xr1 xbg.xp2.xr2} 1 {no instance of sky130_fd_pr__res_generic_pd under the top level}}

test pd_rs0-8.2 {an include of an include is read in place, inside the .subckt that includes it} -body {
    pdt::origins [pdt::case pd_include/top.sp]
} -result {top.sp:.subckt top.sp:r1 top.sp:.ends chain.sp:.subckt chain.sp:xp1 chain.sp:xp2 chain.sp:.subckt chain.sp:xr1 unit.sp:xr2 chain.sp:.ends chain.sp:.ends top.sp:vnw top.sp:va top.sp:xbg top.sp:rb}

test pd_rs0-8.3 {a missing include file fails, naming it and the line that includes it} -body {
    list [catch {pdrs0::file_units [list [pdt::case pd_include/missing.sp]] ""} msg] $msg
} -match glob -result {1 {line 3 of */tests/cases/pd_include/missing.sp: no file cells/absent.sp (*/tests/cases/pd_include/cells/absent.sp not found)}}

# ngspice 45 itself ends on a segmentation fault here
test pd_rs0-8.4 {an include cycle fails} -body {
    list [catch {pdrs0::file_units [list [pdt::case pd_include/cycle.sp]] ""} msg] $msg
} -match glob -result {1 {line 2 of */pd_include/cells/cycle.sp: .include of */pd_include/cycle.sp closes a cycle (*/pd_include/cycle.sp > */pd_include/cells/cycle.sp > */pd_include/cycle.sp)}}

test pd_rs0-8.5 {a relative include in a text fails without a folder and is read with one} -body {
    set top [pdt::case pd_include/top.sp]
    list [catch {pdrs0::units [pdt::slurp $top] ""} msg] $msg [pdrs0::units [pdt::slurp $top] xbg.xp2 [file dirname $top]]
} -result {1 {line 10: cells/chain.sp is a relative path, and the text has no folder to look in} {xbg.xp2.xr1 xbg.xp2.xr2}}

test pd_rs0-8.6 {an absolute include and one through an environment variable are read; an unset variable fails} -body {
    set top [pdt::case pd_include/top.sp]
    set ::env(PDRS0_TEST_CASES) [file dirname $top]
    set out [list [pdrs0::units ".include $top\n" xbg.xp1] [pdrs0::units ".include \"\$PDRS0_TEST_CASES/top.sp\" \$ tail\n" xbg.xp2]]
    unset ::env(PDRS0_TEST_CASES)
    lappend out [catch {pdrs0::units "* title\n.include \$PDRS0_TEST_CASES/top.sp\n" ""} msg] $msg
} -cleanup {
    unset -nocomplain ::env(PDRS0_TEST_CASES)
} -result {{xbg.xp1.xr1 xbg.xp1.xr2} {xbg.xp2.xr1 xbg.xp2.xr2} 1 {line 2: $PDRS0_TEST_CASES/top.sp names the environment variable 'PDRS0_TEST_CASES', which is not set}}

# the run folder is a copy, since pdrs0::ngspice writes .spiceinit there
test pd_rs0-8.7 {an included file's own include is looked for in the run folder first, and ngspice takes the same file} -body {
    set dir [file join $pdt::scratch order_case]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $pdt::cases pd_include] $dir
    set deck [file join $dir pd_include deck.sp]
    set fh [open $deck w]
    puts $fh "* pd_rs0 order case at tt, 27 C\n[pdt::models tt]\n.temp 27\n.include order.sp\n.control\n@lines@\nop\nlet vb = v(b)\nprint vb\n@probe@\n.endc\n.end"
    close $fh
    set units [pdrs0::file_units [list $deck] ""]
    set text [string map [list @lines@ [pdrs0::lines $units] @probe@ [pdrs0::probe $units]] [pdt::slurp $deck]]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    set out [pdrs0::ngspice $deck $pdt::init]
    set r [pdt::chain_ohm $out]
    puts [format "order case: unit %s, %.2f kohm, hand %.2f kohm" $units [expr {$r / 1e3}] [expr {$pdt::hand_ohm / 4e3}]]
    list $units [expr {abs(4 * $r / $pdt::hand_ohm - 1) < 0.01}] [expr {[pdrs0::junction_max $out $units] < $pdrs0::limit}]
} -result {xtop 1 1}

test pd_rs0-8.8 {a .lib section is read alone, with its includes from the library's folder, as ngspice reads it} -body {
    set file [pdt::case pd_include/library.sp]
    set units [pdrs0::file_units [list $file] ""]
    lassign [pdt::chain_run ".include $file" $units] r imax
    set hand [expr {3 * $pdt::hand_ohm / 4}]
    puts [format "library case with the lines: %.2f kohm, hand %.2f kohm (%+.3f %%)" [expr {$r / 1e3}] [expr {$hand / 1e3}] [expr {100 * ($r / $hand - 1)}]]
    list $units [expr {abs($r / $hand - 1) < 0.01}] [expr {$imax < $pdrs0::limit}]
} -result {{xt.xr1 xt.xr2 xt.xr3} 1 1}

test pd_rs0-8.9 {a missing section, a section opened outside a library and an .endl outside one fail} -body {
    set dir [file join $pdt::cases pd_include]
    list [catch {pdrs0::units ".lib lib/units.lib ff\n" "" $dir} msg] $msg \
         [catch {pdrs0::units "X1 a b nw pd_lib\n.lib tt\n" "" $dir} msg] $msg \
         [catch {pdrs0::units "X1 a b nw pd_lib\n.endl\n" "" $dir} msg] $msg \
         [catch {pdrs0::units ".lib lib/units.lib\n" "" $dir} msg] $msg
} -match glob -result {1 {line 1: */pd_include/lib/units.lib has no section ff} 1 {line 2: .lib tt opens a library section outside a library file} 1 {line 2: .endl outside a library section} 1 {line 1: .lib lib/units.lib opens a library section outside a library file}}

test pd_rs0-8.10 {through the kit's library the device stays a unit, and m on a kit device without units passes} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    pdrs0::units ".lib $kit tt\nVnw nw 0 1.8\nX3 a b nw sky130_fd_pr__res_generic_pd w=1 l=5500\nXm1 d g s nw sky130_fd_pr__pfet_01v8 w=1 l=1 m=2\nXq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40\n" ""
} -result x3

test pd_rs0-8.11 {a line continued by two backslashes, an include in .control and a unit after .end read as ngspice 45 reads them} -body {
    pdrs0::file_units [list [pdt::case pd_include/reading.sp]] ""
} -result {x1 x2}

test pd_rs0-8.12 {a '+' line after an .include fails} -body {
    list [catch {pdrs0::file_units [list [pdt::case pd_include/continued.sp]] ""} msg] $msg
} -match glob -result {1 {line 5 of */pd_include/continued.sp continues ('+') an .include or .lib line}}

test pd_rs0-8.13 {the command reads each netlist's includes from its own folder} -body {
    list [pdt::cli -expect 2 -path xbg.xp2 [pdt::case pd_include/top.sp]] [pdt::cli -expect 4 [pdt::case pd_include/missing.sp]]
} -match glob -result [list [list 0 [pdrs0::lines {xbg.xp2.xr1 xbg.xp2.xr2}]] {1 {pd_rs0: line 3 of */pd_include/missing.sp: no file cells/absent.sp*}}]

test pd_rs0-8.14 {a unit two subcircuits deep, in a definition nested inside an included file, is found} -body {
    list [pdrs0::file_units [list [pdt::case pd_include/top.sp]] xbg.xp2.xr1] [pdt::origins [pdt::case pd_include/cells/chain.sp]]
} -result {xbg.xp2.xr1 {chain.sp:.subckt chain.sp:xp1 chain.sp:xp2 chain.sp:.subckt chain.sp:xr1 unit.sp:xr2 chain.sp:.ends chain.sp:.ends}}

# nested and repeated subcircuits

test pd_rs0-9.1 {a nested definition serves its parent, before the top-level one of its name} -body {
    list [pdrs0::file_units [list [pdt::case pd_scope.sp]] xq1] [pdrs0::file_units [list [pdt::case pd_include/top.sp]] xbg.xp1]
} -result {{xq1.xp1.xr1 xq1.xp1.xr2 xq1.xp2.xr1 xq1.xp2.xr2} {xbg.xp1.xr1 xbg.xp1.xr2}}

test pd_rs0-9.2 {a repeated subcircuit gives each instance's units by its full path, and a second definition in one scope is ignored} -body {
    pdrs0::file_units [list [pdt::case pd_scope.sp]] ""
} -result {xq1.xp1.xr1 xq1.xp1.xr2 xq1.xp2.xr1 xq1.xp2.xr2 xq2.xp1.xr1 xq2.xp1.xr2 xq2.xp2.xr1 xq2.xp2.xr2 xs1.xr1 xs2.xr1 xs3.xr1}

test pd_rs0-9.3 {a definition out of reach of an instance fails with its line} -body {
    list [pdrs0::file_units [list [pdt::case pd_reach.sp]] xo] [catch {pdrs0::file_units [list [pdt::case pd_reach.sp]] ""} msg] $msg
} -match glob -result {xo.xi.xr1 1 {line 11 of */tests/cases/pd_reach.sp: instance xs.xi is of pd_inner, which is defined only inside .subckt pd_outer, out of its reach}}

test pd_rs0-9.4 {a .subckt of the device's name inside another fails} -body {
    set text [string map {".subckt pd_inner" ".subckt sky130_fd_pr__res_generic_pd" ".ends pd_inner" ".ends"} [pdt::slurp [pdt::case pd_reach.sp]]]
    list [catch {pdrs0::units $text ""} msg] $msg
} -result {1 {line 4: .subckt sky130_fd_pr__res_generic_pd inside .subckt pd_outer would stand for the kit's device}}

test pd_rs0-9.5 {a subcircuit that instantiates itself fails, from the top and from a path} -body {
    set file [pdt::case pd_loop.sp]
    list [catch {pdrs0::file_units [list $file] ""} msg] $msg [catch {pdrs0::file_units [list $file] xt.xa} msg] $msg
} -result {1 {subcircuit pd_loop instantiates itself (pd_top > pd_loop > pd_loop)} 1 {subcircuit pd_loop instantiates itself (pd_loop > pd_loop)}}

# eleven units: a wrong scope reads 7, the redefinition 17
test pd_rs0-9.6 {ngspice runs the nested and repeated pd_scope.sp as eleven units, within 1 % of the hand value} -body {
    set text [pdt::slurp [pdt::case pd_scope.sp]]
    set units [pdrs0::units $text ""]
    pdrs0::check $units 11
    lassign [pdt::chain_run $text $units] r imax
    set hand [expr {11 * $pdt::hand_ohm / 4}]
    puts [format "pd_scope with the lines: %.2f kohm, hand %.2f kohm (%+.3f %%); largest junction current %.3g A" \
              [expr {$r / 1e3}] [expr {$hand / 1e3}] [expr {100 * ($r / $hand - 1)}] $imax]
    list [expr {abs($r / $hand - 1) < 0.01}] [pdrs0::judge $imax]
} -match glob -result {1 *}

# comments

test pd_rs0-10.1 {'$' and '//' tails and lines cut as ngspice 45 cuts them, a device name cut off included} -body {
    pdrs0::file_units [list [pdt::case pd_comments.sp]] ""
} -result {xa1 xa2 xa3 xa4 xa5}

test pd_rs0-10.2 {a '$' after a blank inside braces cuts, and the included unit line fails with its file and line} -body {
    list [catch {pdrs0::file_units [list [pdt::case pd_include/garbled.sp]] ""} msg] $msg
} -match glob -result {1 {line 2 of */pd_include/cells/garbled.sp has an unclosed brace, parenthesis or quote}}

test pd_rs0-10.3 {the cut of single lines: a '$' after a blank or a comma, ';' and '//' anywhere, none inside quotes} -body {
    set out {}
    foreach line [list {x1 a b $ c} {x1 a b$c} {x1 a b,$c} {x1 'a $ b' ; c} {x1 "a // b" // c} "x1 \{a \$ b\}" {x1 a;b} {x1 'a ; b}] {
        lappend out [pdrs0::strip $line]
    }
    join $out |
} -result "x1 a b |x1 a b\$c|x1 a b,|x1 'a \$ b' |x1 \"a // b\" |x1 \{a |x1 a|x1 'a ; b"

cleanupTests
