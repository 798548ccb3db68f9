namespace eval dt {}
set ::dt::root [file dirname [file dirname [file normalize [info script]]]]
cd $::dt::root

# sweep entries
proc dt::sweep {} {
    set sweep {}
    source [file join $::dt::root sweeps primitives.tcl]
    return $sweep
}

proc dt::entries {prim} {
    set out {}
    foreach e [dt::sweep] {
        if {[lindex $e 1] eq $prim} { lappend out $e }
    }
    return $out
}

proc dt::entry {cell} {
    foreach e [dt::sweep] {
        if {[lindex $e 0] eq $cell} { return $e }
    }
    error "the sweep has no cell $cell"
}

# primitives with a spec list
proc dt::specced {} {
    set out {}
    foreach ns [lsort [namespace children ::doric *_spec]] {
        if {[info exists ${ns}::spec]} {
            lappend out [regsub {_spec$} [namespace tail $ns] {}]
        }
    }
    return $out
}

# scratch build folder
proc dt::files {{dir {}}} {
    if {$dir eq ""} { set dir $doric::build }
    set out {}
    foreach f [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $f]} {
            lappend out {*}[dt::files $f]
        } else {
            lappend out $f
        }
    }
    return [lsort $out]
}

proc dt::clear {} {
    file delete -force $doric::build
    file mkdir $doric::build
}

# refused and accepted calls
proc dt::refused {prim params key} {
    dt::clear
    set rc [catch {doric::$prim bad_case $params} msg]
    set left [dt::files]
    if {$rc != 1} {
        return "accepted: $params"
    }
    if {$key ne "" && ![regexp "(^|\[^A-Za-z0-9_\])[dt::re $key](\$|\[^A-Za-z0-9_\])" $msg]} {
        return "the message does not name $key: $msg"
    }
    if {[llength $left]} {
        return "files left: $left"
    }
    return ok
}

proc dt::accepted {prim name params} {
    dt::clear
    if {[catch {doric::$prim $name $params} msg]} {
        return "refused: $msg"
    }
    set want {}
    foreach {d ext} {gds gds lef lef mag mag spice spice} {
        lappend want [file join [file normalize $doric::build] $d $name.$ext]
    }
    set got [lmap f [dt::files] {file normalize $f}]
    if {$got ne [lsort $want]} {
        return "wrote {$got}, not {[lsort $want]}"
    }
    return ok
}

proc dt::re {s} { return [regsub -all {[][\\.*+?(){}^$|]} $s {\\&}] }

# views read back
proc dt::subckt {file} {
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set ports {}
    set devices {}
    set in 0
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $l -> p]} {
            set ports [regexp -all -inline {\S+} $p]
            set in 1
        } elseif {[regexp -nocase {^\.ends} $l]} {
            set in 0
        } elseif {$in} {
            lappend devices $l
        }
    }
    return [list $ports $devices]
}

proc dt::lef_pins {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    foreach {all p} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] { lappend out $p }
    return $out
}

# mag tiles in um
proc dt::tiles {file} {
    if {![file exists $file]} { error "no file $file" }
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    if {[lindex $lines 0] ne "magic"} { error "$file is not a Magic cell" }
    set scale 0.01
    set layer ""
    set out [dict create]
    foreach l $lines {
        if {[regexp {^magscale 1 2$} $l]} {
            set scale 0.005
        } elseif {[regexp {^<< (\S+) >>$} $l -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d]} {
            if {$layer eq ""} { error "$file: a rect before any layer" }
            dict lappend out $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                                          [expr {$c * $scale}] [expr {$d * $scale}]]
        } elseif {[regexp {^rect } $l]} {
            error "$file: unparsed line: $l"
        }
    }
    if {![dict size $out]} { error "$file holds no shape" }
    return $out
}

# extraction, from the gds as signoff reads it
proc dt::extract {cell dir {gds ""}} {
    file mkdir $dir
    if {$gds ne ""} {
        set gds [file normalize $gds]
        if {![file exists $gds]} { error "no $gds: make primitives builds it" }
    }
    set here [pwd]
    cd $dir
    set rc [catch {
        if {$gds ne ""} {
            magic::gds read $gds
            magic::load $cell
        }
        magic::select top cell
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o $cell.ext.spice
    } err]
    cd $here
    if {$rc} { error "extraction of $cell failed: $err" }
    return [file join $dir $cell.ext.spice]
}

# child: one test file
if {[info exists ::env(DORIC_TEST_FILE)]} {
    set file $::env(DORIC_TEST_FILE)
    if {[catch {
        package require tcltest 2
        # hold back cleanupTests: it resets the counts before they are read.
        # the import comes after the rename, so a file's call finds the stub
        rename tcltest::cleanupTests tcltest::real_cleanup
        proc tcltest::cleanupTests {args} {}
        namespace import tcltest::*
        # failed case names for the parent
        rename ::test {}
        proc ::test {name args} {
            set before $tcltest::numTests(Failed)
            uplevel 1 [list tcltest::test $name {*}$args]
            if {$tcltest::numTests(Failed) > $before} {
                puts "doric-test-failed $name"
            }
        }
        tcltest::configure -verbose {pass body error}
        lappend auto_path [file join $::dt::root doric]
        package require doric
        set doric::build [file join build test [file rootname [file tail $file]]]
        dt::clear
    } err]} {
        puts stderr "$file: the test set-up failed: $err"
        exit 1
    }
    set broke [catch {source $file} err]
    if {$broke} {
        puts stderr "$file: stopped with an error: $err"
    }
    set p $tcltest::numTests(Passed)
    set f $tcltest::numTests(Failed)
    set s $tcltest::numTests(Skipped)
    if {$s} {
        puts "$file: skipped [join [lsort [array names tcltest::skippedBecause]] {, }]: counted as failed"
    }
    tcltest::real_cleanup
    puts "doric-test-count $p $f $s $broke"
    exit 0
}

# parent: every test file
if {[catch {
    package require tcltest 2
    if {![info exists ::env(DORIC_MAGIC)]} {
        error "DORIC_MAGIC does not give the Magic command line (make test sets it)"
    }
    # expand $NAME and ${NAME} here: a single-quoted $PDK_ROOT passes tcl's
    # pipe as it is, and magic would start without the kit
    set line $::env(DORIC_MAGIC)
    foreach {all braced bare} [regexp -all -inline {\$(?:\{([A-Za-z_][A-Za-z0-9_]*)\}|([A-Za-z_][A-Za-z0-9_]*))} $line] {
        set name [expr {$braced ne "" ? $braced : $bare}]
        if {![info exists ::env($name)]} {
            error "DORIC_MAGIC names \$$name, which is not set"
        }
        set line [string map [list $all $::env($name)] $line]
    }
    set ::env(DORIC_MAGIC) $line
    set files [lsort [glob -nocomplain -directory tests *.test]]
    if {![llength $files]} { error "no tests/*.test file" }
} err]} {
    puts stderr "tests/run.tcl: $err"
    puts "0 passed, 1 failed"
    exit 1
}

# listed misses of signoff/pending
set listed {}
if {[catch {
    set fh [open [file join signoff pending] r]
    foreach row [split [read $fh] \n] {
        # test_* names are the pytest cases of tests/geomcheck, judged there
        if {[regexp {^miss:test:(\S+)\s} $row -> name] && ![string match test_* $name]} {
            lappend listed $name
        }
    }
    close $fh
} err]} {
    puts stderr "tests/run.tcl: signoff/pending can't be read: $err"
    puts "0 passed, 1 failed"
    exit 1
}

# one magic child per file
set passed 0
set failed 0
set missed {}
set lost {}
foreach file $files {
    set ::env(DORIC_TEST_FILE) $file
    set out ""
    set names {}
    set rc [catch {
        set ch [open "|$::env(DORIC_MAGIC) tests/run.tcl 2>@1" r]
        while {[gets $ch line] >= 0} {
            if {[regexp {^doric-test-count (\d+) (\d+) (\d+) (\d+)$} $line -> p f s b]} {
                set out [list $p $f $s $b]
            } elseif {[regexp {^doric-test-failed (\S+)$} $line -> name]} {
                lappend names $name
            } elseif {$out eq "" && ![regexp {^(Magic |Starting magic|Using the terminal|WARNING: RLIMIT|Processing system|Sourcing design|2 Magic|Input style|The following|  *(sky130|lambda|vendor|generic|rdl|sky130\(|sky130A)|Scaled tech|Loading|    |Type|Color|Magic|Please|Root cell|Debugging|Warning)} $line]} {
                puts $line
            }
        }
        close $ch
    } err]
    unset ::env(DORIC_TEST_FILE)
    # a listed miss of a file that did not finish cancels nothing: its count is lost
    if {$out eq ""} {
        puts "$file: did not finish (Magic: $err): counted as 1 failed"
        incr failed
        lappend lost {*}$names
        continue
    }
    lappend missed {*}$names
    # a skipped case and a stopped file count as failed: a test that can't
    # run fails
    lassign $out p f s b
    incr passed $p
    incr failed [expr {$f + $s + $b}]
    puts "$file: $p passed, [expr {$f + $s + $b}] failed"
}

# exit 1 on unlisted failures and stale rows
set bad [expr {$failed - [llength [lmap n $missed {expr {$n in $listed ? $n : [continue]}}]]}]
foreach n $missed {
    if {$n in $listed} { puts "listed miss: $n (signoff/pending, miss:test:$n)" }
}
foreach n $listed {
    if {$n ni $missed && $n ni $lost} {
        puts "miss:test:$n is listed in signoff/pending, but the case did not fail: the row must go"
        incr bad
    }
}
puts "$passed passed, $failed failed"
exit [expr {$bad ? 1 : 0}]
