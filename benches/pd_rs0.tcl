namespace eval pdrs0 {
    variable device sky130_fd_pr__res_generic_pd
    variable diode  dsky130_fd_pr__model__parasitic__diode_pd2nw
    variable model  diodeint
    # largest junction current of a sound solution, A
    variable limit  1e-9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# place of a line in messages
proc pdrs0::at {file number} {
    if {$file eq ""} { return "line $number" }
    return "line $number of $file"
}

proc pdrs0::slurp {file} {
    if {[catch {open $file r} fh]} { error "can't read $file: $fh" }
    set text [read $fh]
    close $fh
    return $text
}

# a line without its end-of-line comment, cut as ngspice 45 cuts it: at ';'
# or '//', or at '$' after a blank or a comma, but not inside quotes.
# braces do not protect a '$' after a blank, which ngspice cuts there too
proc pdrs0::strip {line} {
    set quote ""
    foreach pair [regexp -all -indices -inline {['";$]|//} $line] {
        set i [lindex $pair 0]
        set c [string index $line $i]
        if {$quote ne ""} {
            if {$c eq $quote} { set quote "" }
        } elseif {$c eq "'" || $c eq "\""} {
            set quote $c
        } elseif {$c ne "\$" || ($i > 0 && [string index $line $i-1] in {" " "\t" ,})} {
            return [string range $line 0 $i-1]
        }
    }
    return $line
}

# the first two words after .include or .lib, quoted (blanks and all) or up
# to a blank; ngspice reads no further
proc pdrs0::names {text where} {
    set out {}
    set text [string trim $text]
    while {$text ne "" && [llength $out] < 2} {
        set q [string index $text 0]
        if {$q eq "'" || $q eq "\""} {
            set end [string first $q $text 1]
            if {$end < 0} { error "$where: the file name has no closing $q" }
            lappend out [string range $text 1 $end-1]
            set text [string trimleft [string range $text $end+1 end]]
        } else {
            regexp {^(\S+)\s*(.*)$} $text -> word text
            lappend out $word
        }
    }
    return $out
}

# a leading $NAME (up to the first '/') is an environment variable, and a
# leading ~/ the home folder, as ngspice 45 reads them
proc pdrs0::expand {name where} {
    if {[regexp {^\$([^/]*)(.*)$} $name -> var tail]} {
        if {$var eq "" || ![info exists ::env($var)]} {
            error "$where: $name names the environment variable '$var', which is not set"
        }
        return $::env($var)$tail
    }
    if {[string match ~/* $name]} { return $::env(HOME)[string range $name 1 end] }
    return $name
}

# a relative path is looked up first in the folder ngspice runs in (the top
# file's, as pdrs0::ngspice runs it) and then in the including file's
# folder: ngspice 45 takes the first found, in that order
proc pdrs0::locate {name folder top where} {
    set tries {}
    if {[file pathtype $name] eq "absolute"} {
        lappend tries $name
    } else {
        foreach dir [list $top $folder] {
            if {$dir ne "" && [file join $dir $name] ni $tries} { lappend tries [file join $dir $name] }
        }
        if {![llength $tries]} { error "$where: $name is a relative path, and the text has no folder to look in" }
    }
    foreach f $tries {
        if {[file isdirectory $f]} { error "$where: $f is a folder, not a netlist" }
        if {[file isfile $f]} { return [file normalize $f] }
    }
    error "$where: no file $name ([join $tries { or }] not found)"
}

# entries of one file: logical lines in lower case ('+' lines joined,
# comments dropped) and its .include, .lib and .endl lines
proc pdrs0::cards {text file} {
    set out {}
    set number 0
    set control 0
    set continued 0
    set last ""
    foreach raw [split [string map {\r ""} $text] \n] {
        incr number
        set where [pdrs0::at $file $number]
        set line [string trimleft $raw " \t"]
        if {$continued} { set line "+$line" }
        set continued 0
        # two backslashes at the end continue the line
        if {[string index $line 0] ni {* $} && [regexp {^(.*)\\\\\s*$} $line -> line]} { set continued 1 }
        set lower [string tolower $line]
        if {[string match .control* $lower]} {
            set control 1
        } elseif {[string match .endc* $lower]} {
            set control 0
        }

        # file names keep their case, and a '$' that opens one is a variable's;
        # ngspice does not follow these in .control
        if {!$control && [regexp -nocase {^(\.inc|\.lib|\.endl)\S*\s*(.*)$} $line -> key rest]} {
            set words [pdrs0::names [pdrs0::strip $rest] $where]
            switch -- [string tolower $key] {
                .inc {
                    if {![llength $words]} { error "$where: .include names no file" }
                    lappend out [list include $file $number [pdrs0::expand [lindex $words 0] $where]]
                }
                .lib {
                    switch -- [llength $words] {
                        0 { error "$where: .lib names no file and no section" }
                        1 { lappend out [list section $file $number [string tolower [lindex $words 0]]] }
                        default {
                            lappend out [list lib $file $number [pdrs0::expand [lindex $words 0] $where] [string tolower [lindex $words 1]]]
                        }
                    }
                }
                .endl { lappend out [list endl $file $number] }
            }
            set last file
            continue
        }

        set line [string trim [pdrs0::strip $lower]]
        if {$line eq "" || [string index $line 0] in {* $ #}} continue
        if {[string index $line 0] eq "+"} {
            if {$last eq "file"} { error "$where continues ('+') an .include or .lib line" }
            if {$last eq ""} { error "$where continues ('+') with no line before it" }
            lset out end 3 "[lindex $out end 3] [string range $line 1 end]"
            continue
        }
        lappend out [list line $file $number $line]
        set last line
    }
    return $out
}

# entries of one section of a library file, .lib NAME to .endl
proc pdrs0::section {entries name file where} {
    set in ""
    set out {}
    foreach entry $entries {
        lassign $entry kind efile number value
        if {$in eq ""} {
            if {$kind eq "section" && $value eq $name} { set in [pdrs0::at $efile $number] }
            continue
        }
        if {$kind eq "endl"} { return $out }
        if {$kind eq "section"} { error "[pdrs0::at $efile $number]: .lib $value opens a section inside section $name" }
        lappend out $entry
    }
    if {$in eq ""} { error "$where: $file has no section $name" }
    error "$where: section $name of $file ($in) has no .endl"
}

# logical lines {file number line} with each .include and .lib read in
# place; stack holds the files and sections open above
proc pdrs0::flatten {entries folder top stack} {
    set out {}
    foreach entry $entries {
        lassign $entry kind file number value section
        set where [pdrs0::at $file $number]
        switch -- $kind {
            line {
                lappend out [list $file $number $value]
            }
            include - lib {
                set f [pdrs0::locate $value $folder $top $where]
                set key [expr {$kind eq "lib" ? "$f, section $section" : $f}]
                if {$key in $stack} {
                    error "$where: .[expr {$kind eq "lib" ? "lib" : "include"}] of $key closes a cycle ([join [concat $stack [list $key]] { > }])"
                }
                set inner [pdrs0::cards [pdrs0::slurp $f] $f]
                if {$kind eq "lib"} { set inner [pdrs0::section $inner $section $f $where] }
                lappend out {*}[pdrs0::flatten $inner [file dirname $f] $top [concat $stack [list $key]]]
            }
            section { error "$where: .lib $value opens a library section outside a library file" }
            endl { error "$where: .endl outside a library section" }
        }
    }
    return $out
}

# words of an instance line; braces, parentheses and quotes hold spaces
proc pdrs0::words {line where} {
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
            if {$depth < 0} { error "$where has an unmatched '$c'" }
        } elseif {$depth == 0 && [string is space $c]} {
            if {$word ne ""} { lappend out $word }
            set word ""
            continue
        }
        append word $c
    }
    if {$depth || $quote ne ""} { error "$where has an unclosed brace, parenthesis or quote" }
    if {$word ne ""} { lappend out $word }
    return $out
}

# X line: name, nodes, subcircuit, parameters
proc pdrs0::instance {line where} {
    set words [lsearch -all -inline -not -exact [pdrs0::words $line $where] params:]
    set at -1
    for {set i [expr {[llength $words] - 1}]} {$i >= 1} {incr i -1} {
        if {[string first = [lindex $words $i]] < 0} { set at $i; break }
    }
    set name [lindex $words 0]
    if {$at < 1} { error "$where: instance $name names no subcircuit" }
    set nodes [lrange $words 1 [expr {$at - 1}]]
    foreach n $nodes {
        if {[string first = $n] >= 0} { error "$where: instance $name has a parameter ($n) before its subcircuit name" }
    }
    set params {}
    foreach p [lrange $words [expr {$at + 1}] end] {
        set eq [string first = $p]
        if {$eq < 1} { error "$where: instance $name has a garbled parameter '$p'" }
        dict set params [string range $p 0 [expr {$eq - 1}]] [string range $p [expr {$eq + 1}] end]
    }
    return [dict create name $name nodes $nodes sub [lindex $words $at] params $params where $where]
}

# scopes by id: the top and each .subckt, with its parent, the definitions
# it holds (the first of a name, as ngspice keeps it) and its X lines
proc pdrs0::parse {entries} {
    variable device
    set net [dict create top [dict create name "" parent "" subs {} ports {}]]
    set insts [dict create top {}]
    set open top
    set count 0
    set control ""
    foreach entry $entries {
        lassign $entry file number line
        set where [pdrs0::at $file $number]
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {$control ne ""} {
            if {$first eq ".endc"} { set control "" }
            continue
        }
        switch -- $first {
            .end {
                # ngspice 45 reads on after .end
                continue
            }
            .control { set control $where; continue }
            .endc { error "$where: .endc with no .control" }
            .subckt {
                set words [pdrs0::words $line $where]
                set name [lindex $words 1]
                if {$name eq "" || [string first = $name] >= 0} { error "$where: .subckt with no name" }
                if {$name eq $device && $open ne "top"} {
                    error "$where: .subckt $device inside .subckt [dict get $net $open name] would stand for the kit's device"
                }
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {$w eq "params:" || [string first = $w] >= 0} break
                    lappend ports $w
                }
                set id s[incr count]
                dict set net $id [dict create name $name parent $open subs {} ports $ports where $where]
                dict set insts $id {}
                if {![dict exists $net $open subs $name]} { dict set net $open subs $name $id }
                set open $id
                continue
            }
            .ends {
                if {$open eq "top"} { error "$where: .ends with no .subckt" }
                set name [lindex [regexp -inline {^\.ends\s+(\S+)} $line] 1]
                set have [dict get $net $open name]
                if {$name ne "" && $name ne $have} { error "$where: .ends $name closes .subckt $have" }
                set open [dict get $net $open parent]
                continue
            }
        }
        if {[string index $first 0] eq "x"} { dict lappend insts $open [list $where $line] }
    }
    if {$control ne ""} { error "the .control block at $control has no .endc" }
    if {$open ne "top"} { error ".subckt [dict get $net $open name] ([dict get $net $open where]) has no .ends" }
    dict for {id list} $insts { dict set net $id lines $list }
    return $net
}

# X lines of a scope by instance name, read when the scope is walked: ngspice
# expands no definition that is not used
proc pdrs0::insts {net scope} {
    set label [expr {$scope eq "top" ? "the top level" : ".subckt [dict get $net $scope name]"}]
    set out [dict create]
    foreach pair [dict get $net $scope lines] {
        lassign $pair where line
        set inst [pdrs0::instance $line $where]
        set name [dict get $inst name]
        if {[dict exists $out $name]} { error "$where: instance $name appears twice in $label" }
        dict set out $name $inst
    }
    return $out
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

# the definition an X line in a scope takes: the scope's own first, then
# outward to the top, as ngspice resolves nested subcircuits; "" if none
proc pdrs0::resolve {net scope sub} {
    while {$scope ne ""} {
        if {[dict exists $net $scope subs $sub]} { return [dict get $net $scope subs $sub] }
        set scope [dict get $net $scope parent]
    }
    return ""
}

# units under one instance of a subcircuit
proc pdrs0::walk {net scope prefix stack} {
    if {$scope in $stack} {
        set names [lmap s [concat [lsearch -all -inline -not -exact $stack top] [list $scope]] { dict get $net $s name }]
        error "subcircuit [dict get $net $scope name] instantiates itself ([join $names { > }])"
    }
    lappend stack $scope
    set out {}
    dict for {name inst} [pdrs0::insts $net $scope] {
        lappend out {*}[pdrs0::visit $net $scope $inst $prefix$name $stack]
    }
    return $out
}

proc pdrs0::visit {net scope inst path stack} {
    variable device
    set sub [dict get $inst sub]
    if {$sub eq $device} {
        pdrs0::single $inst $path
        if {[llength [dict get $inst nodes]] != 3} {
            error "[dict get $inst where]: unit $path has [llength [dict get $inst nodes]] nodes; $device has 3 (t1 t2 b)"
        }
        return [list $path]
    }
    set def [pdrs0::resolve $net $scope $sub]
    if {$def eq ""} {
        # ngspice stops on a definition out of reach; any other name is a kit device's
        dict for {id data} $net {
            if {[dict exists $data subs $sub]} {
                error "[dict get $inst where]: instance $path is of $sub, which is defined only inside .subckt [dict get $data name], out of its reach"
            }
        }
        return {}
    }
    set ports [dict get $net $def ports]
    if {[llength [dict get $inst nodes]] != [llength $ports]} {
        error "[dict get $inst where]: instance $path has [llength [dict get $inst nodes]] nodes; .subckt $sub has [llength $ports] ports"
    }
    set out [pdrs0::walk $net $def $path. $stack]
    # m on a subcircuit without units (a kit device's) is harmless
    if {[llength $out]} { pdrs0::single $inst $path }
    return $out
}

# units under a dotted instance path of a parsed netlist
proc pdrs0::reach {net path} {
    variable device
    set path [string tolower [string trim $path]]
    if {$path eq ""} {
        set out [pdrs0::walk $net top "" {}]
    } else {
        set names [split $path .]
        if {"" in $names} { error "the path '$path' has an empty name" }
        set scope top
        set where "the top level"
        set prefix ""
        foreach name [lrange $names 0 end-1] {
            set here [pdrs0::insts $net $scope]
            if {![dict exists $here $name]} { error "no instance $prefix$name in $where (path $path)" }
            set inst [dict get $here $name]
            set sub [dict get $inst sub]
            if {$sub eq $device} { error "instance $prefix$name is a unit of $device, which holds no instance of its own to reach (path $path)" }
            set def [pdrs0::resolve $net $scope $sub]
            if {$def eq ""} { error "instance $prefix$name is of $sub, which the netlist does not define (path $path)" }
            pdrs0::single $inst $prefix$name
            set scope $def
            set where ".subckt $sub"
            append prefix $name.
        }
        set last [lindex $names end]
        set here [pdrs0::insts $net $scope]
        if {![dict exists $here $last]} { error "no instance $prefix$last in $where (path $path)" }
        set inst [dict get $here $last]
        if {[dict get $inst sub] ne $device && [pdrs0::resolve $net $scope [dict get $inst sub]] eq ""} {
            error "instance $path is of [dict get $inst sub], which the netlist does not define"
        }
        set out [pdrs0::visit $net $scope $inst $path {}]
    }
    if {![llength $out]} {
        error "no instance of $device under [expr {$path eq "" ? "the top level" : $path}]"
    }
    return $out
}

# units of res_generic_pd under a dotted instance path of a netlist text.
# relative .include and .lib paths start in folder, as if the text were a
# file there; without a folder they are refused
proc pdrs0::units {text path {folder ""}} {
    if {[string trim $text] eq ""} { error "the netlist is empty" }
    if {$folder ne ""} { set folder [file normalize $folder] }
    return [pdrs0::reach [pdrs0::parse [pdrs0::flatten [pdrs0::cards $text ""] $folder $folder {}]] $path]
}

# the same for netlist files taken together, each read from its own folder
proc pdrs0::file_units {files path} {
    set entries {}
    set blank 1
    foreach f $files {
        set text [pdrs0::slurp $f]
        if {[string trim $text] ne ""} { set blank 0 }
        set f [file normalize $f]
        set dir [file dirname $f]
        lappend entries {*}[pdrs0::flatten [pdrs0::cards $text $f] $dir $dir [list $f]]
    }
    if {$blank} { error "the netlist is empty" }
    return [pdrs0::reach [pdrs0::parse $entries] $path]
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
    set units [pdrs0::file_units $files $path]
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
