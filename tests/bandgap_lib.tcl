namespace eval bgt {
    variable root    $::dt::root
    variable scratch [file normalize $doric::build]
    variable cases   [file join $root tests cases bandgap]
    variable runs    0
    variable vars    {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP
                      SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_SEED}
}

interp alias {} bgt::slurp {} bg::slurp
interp alias {} bgt::spit {} bg::spit

# the schematic from sizes.tcl, written here so that the file needs no make bandgap
proc bgt::netlist {} {
    variable root
    variable scratch
    set file [file join $scratch bandgap.spice]
    if {![file exists $file]} {
        exec tclsh [file join $root blocks bandgap schematic.tcl] [file join $root blocks bandgap sizes.tcl] > $file
    }
    return $file
}

# kit models at tt file by file, as signoff loads them, with .temp and vdd
proc bgt::header {temp vdd} {
    variable scratch
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out {}
    set in 0
    foreach line [split [bgt::slurp [file join $dir sky130.lib.spice]] \n] {
        if {[regexp {^\.lib tt\s*$} $line]} {
            set in 1
        } elseif {$in && [string match .endl* $line]} {
            break
        } elseif {$in && [regexp {^\.include\s+"?([^"\s]+)} $line -> f]} {
            lappend out ".include [file join $dir $f]"
        } elseif {$in && [string match .* $line]} {
            lappend out $line
        }
    }
    if {![llength $out]} { error "the kit's combined library has no section tt" }
    lappend out ".temp $temp" ".param vdd=$vdd"
    set file [file join $scratch header_tt_${temp}_$vdd.spice]
    bgt::spit $file [join $out \n]\n
    return $file
}

# signoff's variables for a run at tt, each run in a folder of its own
proc bgt::settings {temp vdd} {
    variable scratch
    variable runs
    set dir [file join $scratch run[incr runs]]
    file mkdir $dir
    return [dict create SIGNOFF_DIR $dir SIGNOFF_HEADER [bgt::header $temp $vdd] \
                SIGNOFF_NETLIST [bgt::netlist] SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp \
                SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_RES typ SIGNOFF_SEED ""]
}

# a bench as signoff runs it: exit status, output, run folder
proc bgt::bench {name settings {extra {}}} {
    variable root
    variable vars
    set saved [array get ::env]
    foreach v $vars { array unset ::env $v }
    dict for {k v} $settings { set ::env($k) $v }
    dict for {k v} $extra { set ::env($k) $v }
    set here [pwd]
    cd $root
    set rc [catch {exec -ignorestderr -- tclsh [file join benches bandgap $name.tcl] 2>@1} out opts]
    cd $here
    # unset names one by one: an unset of the whole env array cuts it from the children
    foreach k [concat $vars [dict keys $extra]] { array unset ::env $k }
    array set ::env $saved
    if {$rc} {
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "tclsh could not be run: $out" }
        regsub {\nchild process exited abnormally$} $out "" out
    }
    return [list $rc $out [expr {[dict exists $settings SIGNOFF_DIR] ? [dict get $settings SIGNOFF_DIR] : ""}]]
}

# the bench with the fake ngspice of tests/cases/bandgap printing a file
proc bgt::faked {name output {exit 0}} {
    variable cases
    set settings [bgt::settings 27 1.8]
    set extra [dict create PATH "[file join $cases fake]:$::env(PATH)" BANDGAP_FAKE_OUTPUT $output BANDGAP_FAKE_EXIT $exit]
    return [lrange [bgt::bench $name $settings $extra] 0 1]
}

# printed figures 'name = number'
proc bgt::figures {text} {
    set out [dict create]
    foreach {all name value} [regexp -all -inline -line {^([a-z_0-9]+) = (\S+)$} $text] {
        dict set out $name $value
    }
    return $out
}

# a table of {x y} from a function of x
proc bgt::sweep {xs body} {
    set out {}
    foreach x $xs { lappend out [list $x [apply [list x $body] $x]] }
    return $out
}

proc bgt::temps {} {
    set out {}
    for {set t -40} {$t <= 85} {incr t 5} { lappend out $t }
    return $out
}

proc bgt::supplies {} {
    set out {}
    for {set k 0} {$k <= 30} {incr k} { lappend out [expr {1.5 + 0.01 * $k}] }
    return $out
}

# a straight VREF(T), so that interpolation at 27 C is exact
proc bgt::straight {} { bgt::sweep [bgt::temps] {expr {0.64 - 2.0e-5 * ($x - 27)}} }

proc bgt::straight_ops {} {
    set out [dict create]
    foreach t {-40 27 85} { dict set out $t [expr {0.64 - 2.0e-5 * ($t - 27)}] }
    return $out
}

# probe lines of the junction check for two units, each diode at id
proc bgt::probe_text {id} {
    set out ""
    foreach u {xdut.xa xdut.xb} {
        foreach d {xd0 xd1} {
            lassign [pdrs0::probes $u $d] i rs
            append out "$i = $id\n$rs = 0.0000000000e+00\n"
        }
    }
    return $out
}
