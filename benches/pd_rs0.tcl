namespace eval pdrs0 {
    variable device sky130_fd_pr__res_generic_pd
    variable diode  dsky130_fd_pr__model__parasitic__diode_pd2nw
    variable model  diodeint
    # largest junction current of a sound solution, A
    variable limit  1e-9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# logical lines: lower case, comments and ';' tails dropped, '+' lines joined
proc pdrs0::logical {text} {
    set out {}
    set number 0
    foreach line [split [string map {\r ""} [string tolower $text]] \n] {
        incr number
        set cut [string first ";" $line]
        if {$cut >= 0} { set line [string range $line 0 [expr {$cut - 1}]] }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                error "line $number continues ('+') with no line before it"
            }
            lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            continue
        }
        lappend out [list $number $line]
    }
    return $out
}

# words of an instance line; braces, parentheses and quotes hold spaces
proc pdrs0::words {line number} {
    set line [regsub -all {\s*=\s*} $line =]
    set out {}
    set word ""
    set depth 0
    set quote ""
    foreach c [split $line ""] {
        if {$quote ne ""} {
            if {$c eq $quote} { set quote "" }
        } elseif {$c eq "'" || $c eq "\""} {
            set quote $c
        } elseif {$c in {\{ (}} {
            incr depth
        } elseif {$c in {\} )}} {
            incr depth -1
            if {$depth < 0} { error "line $number has an unmatched '$c'" }
        } elseif {$depth == 0 && [string is space $c]} {
            if {$word ne ""} { lappend out $word }
            set word ""
            continue
        }
        append word $c
    }
    if {$depth || $quote ne ""} { error "line $number has an unclosed brace, parenthesis or quote" }
    if {$word ne ""} { lappend out $word }
    return $out
}

# X line: name, nodes, subcircuit, parameters
proc pdrs0::instance {line number} {
    set words [lsearch -all -inline -not -exact [pdrs0::words $line $number] params:]
    set at -1
    for {set i [expr {[llength $words] - 1}]} {$i >= 1} {incr i -1} {
        if {[string first = [lindex $words $i]] < 0} { set at $i; break }
    }
    set name [lindex $words 0]
    if {$at < 1} { error "line $number: instance $name names no subcircuit" }
    set nodes [lrange $words 1 [expr {$at - 1}]]
    foreach n $nodes {
        if {[string first = $n] >= 0} { error "line $number: instance $name has a parameter ($n) before its subcircuit name" }
    }
    set params {}
    foreach p [lrange $words [expr {$at + 1}] end] {
        set eq [string first = $p]
        if {$eq < 1} { error "line $number: instance $name has a garbled parameter '$p'" }
        dict set params [string range $p 0 [expr {$eq - 1}]] [string range $p [expr {$eq + 1}] end]
    }
    return [dict create name $name nodes $nodes sub [lindex $words $at] params $params line $number]
}

# subcircuits and top-level instances of a text
proc pdrs0::parse {text} {
    if {[string trim $text] eq ""} { error "the netlist is empty" }
    set subs [dict create]
    set top {}
    set open ""
    set control 0
    foreach entry [pdrs0::logical $text] {
        lassign $entry number line
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {$control} {
            if {$first eq ".endc"} { set control 0 }
            continue
        }
        switch -- $first {
            .end { break }
            .control { set control 1; continue }
            .endc { error "line $number: .endc with no .control" }
            .subckt {
                set words [pdrs0::words $line $number]
                set name [lindex $words 1]
                if {$name eq "" || [string first = $name] >= 0} {
                    error "line $number: .subckt with no name"
                }
                if {$open ne ""} {
                    error "line $number: .subckt $name inside .subckt $open (nested definitions are not read)"
                }
                if {[dict exists $subs $name]} { error "line $number: .subckt $name is defined twice" }
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {$w eq "params:" || [string first = $w] >= 0} break
                    lappend ports $w
                }
                dict set subs $name [dict create ports $ports instances {} line $number]
                set open $name
                continue
            }
            .ends {
                set name [lindex [regexp -inline {^\.ends\s+(\S+)} $line] 1]
                if {$open eq ""} { error "line $number: .ends with no .subckt" }
                if {$name ne "" && $name ne $open} {
                    error "line $number: .ends $name closes .subckt $open"
                }
                set open ""
                continue
            }
        }
        if {[string index $first 0] ne "x"} continue
        set inst [pdrs0::instance $line $number]
        if {$open eq ""} {
            lappend top $inst
        } else {
            dict set subs $open instances [linsert [dict get $subs $open instances] end $inst]
        }
    }
    if {$control} { error "a .control block has no .endc" }
    if {$open ne ""} { error ".subckt $open (line [dict get $subs $open line]) has no .ends" }
    return [dict create subs $subs top $top]
}

# m and mult of 1 only
proc pdrs0::single {inst path} {
    foreach key {m mult} {
        if {![dict exists $inst params $key]} continue
        set v [string trim [dict get $inst params $key] "{}'\""]
        if {![regexp $pdrs0::number $v] || $v != 1} {
            error "instance $path has $key=[dict get $inst params $key]; pd_rs0 takes m and mult of 1 only"
        }
    }
}

# one scope's instances by name
proc pdrs0::scope {insts where} {
    set out [dict create]
    foreach inst $insts {
        set name [dict get $inst name]
        if {[dict exists $out $name]} { error "instance $name appears twice in $where" }
        dict set out $name $inst
    }
    return $out
}

# units under one instance of a subcircuit
proc pdrs0::walk {net sub prefix stack} {
    if {$sub in $stack} { error "subcircuit $sub instantiates itself ([join $stack { > }] > $sub)" }
    lappend stack $sub
    set out {}
    dict for {name inst} [pdrs0::scope [dict get $net subs $sub instances] ".subckt $sub"] {
        lappend out {*}[pdrs0::visit $net $inst $prefix$name $stack]
    }
    return $out
}

proc pdrs0::visit {net inst path stack} {
    variable device
    set sub [dict get $inst sub]
    if {$sub eq $device} {
        pdrs0::single $inst $path
        if {[llength [dict get $inst nodes]] != 3} {
            error "line [dict get $inst line]: unit $path has [llength [dict get $inst nodes]] nodes; $device has 3 (t1 t2 b)"
        }
        return [list $path]
    }
    if {![dict exists $net subs $sub]} { return {} }
    pdrs0::single $inst $path
    set ports [dict get $net subs $sub ports]
    if {[llength [dict get $inst nodes]] != [llength $ports]} {
        error "line [dict get $inst line]: instance $path has [llength [dict get $inst nodes]] nodes; .subckt $sub has [llength $ports] ports"
    }
    return [pdrs0::walk $net $sub $path. $stack]
}

# units of res_generic_pd under a dotted instance path
proc pdrs0::units {text path} {
    variable device
    set net [pdrs0::parse $text]
    set path [string tolower [string trim $path]]
    if {$path eq ""} {
        set out {}
        dict for {name inst} [pdrs0::scope [dict get $net top] "the top level"] {
            lappend out {*}[pdrs0::visit $net $inst $name {}]
        }
    } else {
        set names [split $path .]
        if {"" in $names} { error "the path '$path' has an empty name" }
        set insts [dict get $net top]
        set where "the top level"
        set prefix ""
        foreach name [lrange $names 0 end-1] {
            set here [pdrs0::scope $insts $where]
            if {![dict exists $here $name]} { error "no instance $prefix$name in $where (path $path)" }
            set inst [dict get $here $name]
            set sub [dict get $inst sub]
            if {$sub eq $device} { error "instance $prefix$name is a unit of $device, which holds no instance of its own to reach (path $path)" }
            if {![dict exists $net subs $sub]} {
                error "instance $prefix$name is of $sub, which the netlist does not define (path $path)"
            }
            pdrs0::single $inst $prefix$name
            set insts [dict get $net subs $sub instances]
            set where ".subckt $sub"
            append prefix $name.
        }
        set last [lindex $names end]
        set here [pdrs0::scope $insts $where]
        if {![dict exists $here $last]} { error "no instance $prefix$last in $where (path $path)" }
        set inst [dict get $here $last]
        if {[dict get $inst sub] ne $device && ![dict exists $net subs [dict get $inst sub]]} {
            error "instance $path is of [dict get $inst sub], which the netlist does not define"
        }
        set out [pdrs0::visit $net $inst $path {}]
    }
    if {![llength $out]} {
        error "no instance of $device under [expr {$path eq "" ? "the top level" : $path}]"
    }
    return $out
}

proc pdrs0::valid {units} {
    if {![llength $units]} { error "the list of units is empty" }
    set seen [dict create]
    foreach u $units {
        if {![regexp {^[^\s.:\[\]@]+(\.[^\s.:\[\]@]+)*$} $u] || $u ne [string tolower $u]} {
            error "'$u' is not a dotted lower-case instance path"
        }
        if {[dict exists $seen $u]} { error "unit $u is listed twice" }
        dict set seen $u 1
    }
}

# altermod lines, two a unit
proc pdrs0::lines {units} {
    variable model
    pdrs0::valid $units
    set out {}
    foreach u $units {
        foreach d {xd0 xd1} { lappend out "altermod $u.$d:$model rs=0" }
    }
    return [join $out \n]
}

proc pdrs0::check {units expected} {
    if {![regexp {^[0-9]+$} $expected]} { error "the expected count '$expected' is not a whole number" }
    set expected [scan $expected %d]
    set n [llength $units]
    if {$n != $expected} {
        error "found $n units of res_generic_pd, expected $expected"
    }
    return $n
}

# probe names: junction current and the series resistance in effect
proc pdrs0::probes {unit d} {
    variable diode
    variable model
    return [list "@d.$unit.$d.$diode\[id\]" "@$unit.$d:$model\[rs\]"]
}

# control lines: one print a diode current, one a diode rs
proc pdrs0::probe {units} {
    pdrs0::valid $units
    set out {}
    foreach u $units {
        foreach d {xd0 xd1} {
            foreach name [pdrs0::probes $u $d] { lappend out "print $name" }
        }
    }
    return [join $out \n]
}

# largest |id| of the probed diodes, A. the junction current alone does not
# show the broken solution (the lost current never passes a junction), so
# a diode still at the card's rs fails here too
proc pdrs0::junction_max {output units} {
    variable number
    pdrs0::valid $units
    set want [dict create]
    foreach u $units {
        foreach d {xd0 xd1} {
            lassign [pdrs0::probes $u $d] id rs
            dict set want $id [list id $u.$d]
            dict set want $rs [list rs $u.$d]
        }
    }
    set seen [dict create]
    foreach line [split [string map {\r ""} $output] \n] {
        if {![regexp {^\s*(@\S+)\s*(.*)$} $line -> name rest]} continue
        if {![dict exists $want $name]} continue
        if {![regexp {^=\s*(\S+)\s*$} $rest -> v]} { error "unparsed probe line: [string trim $line]" }
        if {![regexp $number $v] || abs(double($v)) > 1e30} { error "garbled number in the probe line: [string trim $line]" }
        dict lappend seen $name [expr {double($v)}]
    }
    set max 0.0
    dict for {name kind} $want {
        lassign $kind what diode
        if {![dict exists $seen $name]} { error "no probe line for $name (diode $diode)" }
        foreach v [dict get $seen $name] {
            if {$what eq "rs"} {
                if {$v != 0} {
                    error "diode $diode runs at rs = $v, not 0: its altermod line is missing or was lost (a reset undoes them)"
                }
            } elseif {abs($v) > $max} {
                set max [expr {abs($v)}]
            }
        }
    }
    return $max
}

proc pdrs0::judge {imax} {
    variable limit
    variable number
    if {![regexp $number [string trim $imax]] || $imax < 0} { error "the junction current '$imax' is not a current" }
    if {$imax > $limit} {
        error "the largest junction current, $imax A, is above $limit A"
    }
    return $imax
}

# first ngspice error line of a run, or "". a failed dynamic gmin stepping
# passes only when the true gmin stepping that ngspice tries next completes,
# and a singular matrix only when a gmin stepping after it completes; source
# stepping and a transient op are never taken. notes come on stderr and
# values on buffered stdout, so only notes are ordered among themselves
proc pdrs0::first_error {text} {
    set dynamic ""
    set singular ""
    foreach line [split $text \n] {
        if {[regexp {Dynamic gmin stepping failed} $line]} {
            if {$dynamic eq ""} { set dynamic [string trim $line] }
            continue
        }
        # a singular matrix inside a gmin stepping stands until a stepping completes
        if {[regexp {singular matrix} $line]} {
            if {$singular eq ""} { set singular [string trim $line] }
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|PPerror|aborted|interrupted due to error|Timestep too small|no such command|is not available|Unable to open|^Too (few|many) parameters|gmin stepping failed|Starting source stepping|source stepping failed|Transient op} $line]} {
            return [string trim $line]
        }
        if {[regexp {(True|Dynamic) gmin stepping completed} $line -> kind]} {
            if {$kind eq "True"} { set dynamic "" }
            if {$dynamic eq ""} { set singular "" }
            continue
        }
        if {$dynamic ne "" && [regexp {stepping} $line] && ![regexp {Starting true gmin stepping} $line]} {
            return $dynamic
        }
    }
    if {$dynamic ne ""} { return $dynamic }
    return $singular
}

# batch run in the deck's folder, one thread; init holds the .spiceinit lines.
# a log file, if named, takes the output before it is judged
proc pdrs0::ngspice {deck init {cmd ngspice} {log ""}} {
    set dir [file dirname [file normalize $deck]]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh [join [linsert $init 0 "set num_threads=1"] \n]
    close $fh
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(SPICE_USERINIT_DIR) $dir
    set here [pwd]
    cd $dir
    # stderr apart, then after stdout: merged, ngspice's stepping notes
    # landed inside the lines that print wrote
    set err [file join $dir [file rootname [file tail $deck]].stderr]
    set rc [catch {exec -- $cmd -b [file tail $deck] 2> $err} out opts]
    if {[file exists $err]} {
        set fh [open $err r]
        set notes [read $fh]
        close $fh
        file delete $err
        if {$notes ne ""} { set out "[string trimright $out \n]\n$notes" }
    }
    cd $here
    array unset ::env OMP_NUM_THREADS
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    if {$log ne "" && ($rc == 0 || [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS")} {
        set fh [open $log w]
        puts -nonewline $fh $out
        close $fh
    }
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] on $deck: [pdrs0::first_error $out]"
        }
        error "ngspice could not be run as '$cmd': $out"
    }
    set bad [pdrs0::first_error $out]
    if {$bad ne ""} { error "ngspice reported an error on $deck: $bad" }
    return $out
}

proc pdrs0::main {argv} {
    set expect ""
    set path ""
    set files {}
    while {[llength $argv]} {
        set argv [lassign $argv arg]
        switch -- $arg {
            -expect - -path {
                if {![llength $argv]} { error "$arg needs a value" }
                set argv [lassign $argv value]
                set [string range $arg 1 end] $value
            }
            default {
                if {[string index $arg 0] eq "-"} { error "unknown option $arg" }
                lappend files $arg
            }
        }
    }
    if {$expect eq ""} { error "-expect N is required (the number of units)" }
    if {![llength $files]} { error "no netlist given" }
    set text ""
    foreach f $files {
        if {[catch {open $f r} fh]} { error "can't read $f: $fh" }
        append text [read $fh] \n
        close $fh
    }
    set units [pdrs0::units $text $path]
    pdrs0::check $units $expect
    puts [pdrs0::lines $units]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pdrs0::main $::argv} msg]} {
        puts stderr "pd_rs0: $msg"
        exit 1
    }
    exit 0
}
