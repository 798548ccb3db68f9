namespace eval doric::netlist {}

# spice view from the parameters
proc doric::netlist::write {file name ports body about} {
    set fh [open $file.tmp w]
    puts $fh "* $name: written by doric (make primitives); $about"
    puts $fh ".subckt $name [join $ports { }]"
    foreach line $body { puts $fh $line }
    puts $fh ".ends $name"
    close $fh
    file rename -force $file.tmp $file
}
