package provide doric 0.1

namespace eval doric {
    variable dir [file dirname [file normalize [info script]]]
    # views folder, relative to magic's working folder
    variable build build
    variable kit sky130A
}

foreach f {rules.tcl draw.tcl netlist.tcl lef.tcl guard_ring.tcl pnp_array.tcl res_array.tcl mos.tcl diff_pair.tcl mirror_array.tcl mim_array.tcl} {
    source [file join $doric::dir $f]
}
unset f

# params against spec, defaults filled; spec items {key type range default},
# default - for a required key, =KEY for the value of an earlier key
proc doric::check_params {prim params spec} {
    if {[catch {dict size $params}]} {
        error "doric::$prim: the parameters are not a dict: $params"
    }
    set known {}
    set out [dict create]
    foreach item $spec {
        lassign $item key type range default
        lappend known $key
        if {[dict exists $params $key]} {
            set v [dict get $params $key]
        } elseif {$default eq "-"} {
            error "doric::$prim: missing key $key"
        } elseif {[string index $default 0] eq "="} {
            set v [dict get $out [string range $default 1 end]]
        } else {
            set v $default
        }
        switch -- $type {
            enum {
                if {$v ni $range} {
                    error "doric::$prim: key $key is $v, not one of: [join $range {, }]"
                }
            }
            int {
                lassign $range lo hi
                # decimal only, since tcl reads 010 as octal 8 and 0x4 as hex
                if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $v]} {
                    error "doric::$prim: key $key is $v, not a whole number"
                }
                if {$v < $lo || $v > $hi} {
                    error "doric::$prim: key $key is $v, out of range $lo to $hi"
                }
            }
            um {
                lassign $range lo hi
                # take a plain decimal only, since tcl reads nan and inf as doubles
                if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $v]} {
                    error "doric::$prim: key $key is $v, not a length in um"
                }
                if {$v < $lo - 1e-9 || $v > $hi + 1e-9} {
                    error "doric::$prim: key $key is $v um, out of range $lo to $hi um"
                }
                set n [expr {$v / 0.005}]
                if {abs($n - round($n)) > 1e-6} {
                    error "doric::$prim: key $key is $v um, off the 5 nm grid"
                }
            }
            ints {
                # range {lo hi least most}: each value lo to hi, least to most values
                lassign $range lo hi least most
                if {[catch {llength $v} n]} {
                    error "doric::$prim: key $key is '$v', not a list of whole numbers"
                }
                if {$n < $least || $n > $most} {
                    error "doric::$prim: key $key lists $n value(s), not $least to $most"
                }
                foreach e $v {
                    if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $e]} {
                        error "doric::$prim: key $key holds $e, not a whole number"
                    }
                    if {$e < $lo || $e > $hi} {
                        error "doric::$prim: key $key holds $e, out of range $lo to $hi"
                    }
                }
                set v [lmap e $v {expr {$e}}]
            }
            word {
                if {![regexp {^\S+$} $v]} {
                    error "doric::$prim: key $key is '$v', not one word"
                }
            }
            net {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
                    error "doric::$prim: key $key is '$v', not a net name"
                }
            }
            default { error "doric::$prim: bad spec type $type for key $key" }
        }
        dict set out $key $v
    }
    foreach key [dict keys $params] {
        if {$key ni $known} {
            error "doric::$prim: unknown key $key (known: [join $known {, }])"
        }
    }
    return $out
}

# kit named and loaded
proc doric::check_kit {prim params} {
    set k [dict get $params kit]
    if {$k ne $doric::kit} {
        error "doric::$prim: key kit is $k; DORIC draws for $doric::kit only"
    }
    if {[info commands tech] ne "" && ![catch {tech name} t] && $t ne $doric::kit} {
        error "doric::$prim: key kit is $k but Magic has technology $t loaded"
    }
}

# cell drawn afresh
proc doric::begin_cell {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "doric: '$name' is not a cell name"
    }
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::load $name -silent
    magic::units internal
    magic::snap internal
    magic::select top cell
}

# four views, or none
proc doric::write_views {name ports netlist about} {
    set b [file normalize $doric::build]
    set files [list [file join $b mag $name.mag] [file join $b gds $name.gds] \
                    [file join $b spice $name.spice] [file join $b lef $name.lef]]
    if {[catch {
        foreach d {mag gds spice lef} { file mkdir [file join $b $d] }
        magic::gds write [file join $b gds $name.gds]
        doric::netlist::write [file join $b spice $name.spice] $name $ports $netlist $about
        doric::lef::write [file join $b lef $name.lef] $name $ports $about
        # save from inside the folder, since magic names the cell after save's argument
        set here [pwd]
        cd [file join $b mag]
        set rc [catch {magic::save $name} serr]
        cd $here
        if {$rc} { error $serr }
    } err]} {
        foreach f $files { file delete -force $f }
        error "doric: writing the views of $name failed: $err"
    }
    return $files
}
