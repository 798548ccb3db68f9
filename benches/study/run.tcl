#!/usr/bin/env tclsh
namespace eval study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable build [file join $root build study]
}
source [file join $study::here .. pd_rs0.tcl]

proc study::slurp {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

# local includes inlined, other relative paths made absolute
proc study::expand {file {depth 0}} {
    variable here
    if {$depth > 4} { error "$file: includes nested more than 4 deep" }
    set out {}
    foreach line [split [study::slurp $file] \n] {
        if {[regexp -nocase {^\s*\.(include|inc)\s+"?([^"\s]+)"?\s*$} $line -> kind name]
            && [file pathtype $name] eq "relative"} {
            lappend out [study::expand [file join $here $name] [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^(\s*\.lib\s+)"?([^"\s]+)"?(\s+\S+\s*)$} $line -> head name tail]
                  && [file pathtype $name] eq "relative"} {
            lappend out "$head[file join $here $name]$tail"
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# the lines and the probe written at the marks
proc study::deck {text} {
    set marks [regexp -all -inline -line {^\* pd_rs0 lines (\S+)$} $text]
    set probes [regexp -all -line {^\* pd_rs0 probe$} $text]
    if {![llength $marks] && !$probes} {
        if {![catch {pdrs0::units $text ""} units]} {
            error "it holds res_generic_pd ([join $units {, }]) and marks no place for the rs = 0 lines"
        }
        # a deck without units passes; one that does not read fails
        if {![string match "no instance of *" $units]} { error $units }
        return [list $text {}]
    }
    if {[llength $marks] != 2 || $probes < 1} {
        error "it needs one mark '* pd_rs0 lines N' and at least one '* pd_rs0 probe'"
    }
    set units [pdrs0::units $text ""]
    pdrs0::check $units [lindex $marks 1]
    set text [regsub -line {^\* pd_rs0 lines \S+$} $text [string map {\\ \\\\ & \\&} [pdrs0::lines $units]]]
    set text [regsub -all -line {^\* pd_rs0 probe$} $text [string map {\\ \\\\ & \\&} [pdrs0::probe $units]]]
    return [list $text $units]
}

# one deck in its own folder
proc study::run {file} {
    variable build
    set name [file rootname [file tail $file]]
    lassign [study::deck [study::expand $file]] text units
    set dir [file join $build $name]
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    set out [pdrs0::ngspice $deck {}]
    puts $out
    if {[llength $units]} {
        set imax [pdrs0::junction_max $out $units]
        puts "$name: rs = 0 on [llength $units] units of res_generic_pd, largest junction current [format %.3g $imax] A"
        pdrs0::judge $imax
    }
}

set files $argv
if {![llength $files]} {
    set files [lsort [glob -directory $study::here *.sp]]
}
set failed {}
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {study::run $f} msg]} {
        puts stderr "[file tail $f]: $msg"
        lappend failed [file tail $f]
    }
}
if {[llength $failed]} {
    puts stderr "study decks failed: [join $failed {, }]"
    exit 1
}
puts "study decks: [llength $files] run"
