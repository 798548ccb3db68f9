namespace eval doric::lef {}

# lef view by magic's lef write
proc doric::lef::write {file name ports about} {
    set tmp $file.magic
    magic::lef write $tmp
    set fh [open $tmp r]
    set text [read $fh]
    close $fh
    file delete $tmp
    # check the pin order, since magic orders pins by port index
    set order [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text]
    set pins {}
    foreach {all p} $order { lappend pins $p }
    if {$pins ne $ports} {
        error "doric: LEF pins of $name are {$pins}, the subcircuit's ports {$ports}"
    }
    set fh [open $file w]
    puts $fh "# $name: written by doric (make primitives); $about"
    puts -nonewline $fh $text
    close $fh
}
