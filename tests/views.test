namespace eval vt {}

# subckt ports against lef pins
proc vt::ports {cell} {
    set spice [file join build spice $cell.spice]
    set lef [file join build lef $cell.lef]
    foreach f [list $spice $lef] {
        if {![file isfile $f]} { return "no view $f" }
    }
    set ports [lindex [dt::subckt $spice] 0]
    set pins [dt::lef_pins $lef]
    if {![llength $ports]} {
        return "$spice has no .subckt ports"
    }
    if {$ports ne $pins} {
        return ".subckt ports {$ports}, LEF pins {$pins}"
    }
    return ok
}

set sweep [dt::sweep]
test views-sweep-read "the sweep lists cells" -body {
    expr {[llength $sweep] > 0}
} -result 1

foreach entry $sweep {
    set cell [lindex $entry 0]
    test views-$cell-ports "$cell: .subckt ports equal the LEF's PIN order" \
        -body [list vt::ports $cell] -result ok
}

# the bandgap's netlist is written while the primitives' signoff run goes
# on beside it (make -j2), so it must lie outside every glob that the
# primitives' rebuilt items compare with views/
proc vt::toml_strings {file key} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set found {}
    foreach {-> value} [regexp -all -inline -line "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"\\s*\$" $text] {
        lappend found $value
    }
    return $found
}

proc vt::globs_holding {path globs} {
    set hit {}
    foreach g $globs {
        if {[string match $g $path]} { lappend hit $g }
    }
    return $hit
}

test views-rebuilt-1 "the bandgap's schematic lies outside the primitives' rebuilt globs" -body {
    set schematic [vt::toml_strings signoff/bandgap.toml schematic]
    set built [vt::toml_strings signoff/primitives.toml built]
    if {[llength $schematic] != 1 || ![llength $built]} {
        return "read schematic {$schematic} and built {$built}"
    }
    set path [string map {{{cell}} bandgap} [lindex $schematic 0]]
    list $path [vt::globs_holding $path $built]
} -result {build/bandgap/bandgap.spice {}}

test views-rebuilt-2 "the former place of the bandgap's schematic is found inside a glob" -body {
    vt::globs_holding build/spice/bandgap.spice [vt::toml_strings signoff/primitives.toml built]
} -result {build/spice/*.spice}

test views-rebuilt-3 "a file with no such key reads no value" -body {
    vt::toml_strings tests/views.test schematic
} -result {}

test views-rebuilt-4 "a missing file fails" -body {
    vt::toml_strings signoff/no_such.toml schematic
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
