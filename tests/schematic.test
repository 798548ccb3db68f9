source [file join $::dt::root blocks bandgap schematic.tcl]
source [file join $::dt::root benches pd_rs0.tcl]

namespace eval schem {
    variable root    $::dt::root
    variable scratch [file normalize $doric::build]
    variable kit     sky130_fd_pr__
    variable ports   {VDD VSS VREF T0 T1 T2 T3}
    variable names   {bgr_amp bgr_startup bgr_core bgr_trim bgr_divider bgr_ptat1 bgr_ptat2 bgr_ptat3 bandgap}
}

proc schem::slurp {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

proc schem::sizes {} {
    set sizes {}
    source [file join $schem::root blocks bandgap sizes.tcl]
    if {![llength $sizes]} { error "blocks/bandgap/sizes.tcl sets no sizes" }
    return $sizes
}

# the files a kit file includes, and theirs, each relative to its includer
proc schem::included {file {depth 0}} {
    if {$depth > 8} { error "$file: includes nested past 8 levels" }
    set out [list $file]
    foreach {all name} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)} [schem::slurp $file]] {
        lappend out {*}[schem::included [file normalize [file join [file dirname $file] $name]] [expr {$depth + 1}]]
    }
    return $out
}

# the kit's subcircuits under the tt section: name -> port count
proc schem::kit_cells {} {
    variable kit_cells
    if {[info exists kit_cells]} { return $kit_cells }
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set files {}
    set in 0
    foreach line [split [schem::slurp [file join $dir sky130.lib.spice]] \n] {
        if {[regexp {^\.lib tt\s*$} $line]} {
            set in 1
        } elseif {$in && [string match .endl* $line]} {
            break
        } elseif {$in && [regexp {^\.include\s+"?([^"\s]+)} $line -> f]} {
            lappend files {*}[schem::included [file join $dir $f]]
        }
    }
    if {![llength $files]} { error "the kit's combined library has no section tt" }
    set kit_cells [dict create]
    foreach f [lsort -unique $files] {
        foreach {all name rest} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(sky130_fd_pr__\S+)(.*)$} [schem::slurp $f]] {
            set count 0
            foreach w [regexp -all -inline {\S+} $rest] {
                if {[string first = $w] >= 0} break
                incr count
            }
            dict set kit_cells $name $count
        }
    }
    return $kit_cells
}

# cells of a netlist: name -> ports, instances, other lines; lines outside a cell
proc schem::parse {text} {
    set cells [dict create]
    set open ""
    set stray {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$open ne ""} { error "line $n: .subckt inside .subckt $open" }
            set open [lindex $words 1]
            if {[dict exists $cells $open]} { error "line $n: .subckt $open twice" }
            dict set cells $open [dict create ports [lrange $words 2 end] instances {} other {}]
        } elseif {$first eq ".ends"} {
            if {$open eq ""} { error "line $n: .ends with no .subckt" }
            if {[llength $words] > 1 && [lindex $words 1] ne $open} { error "line $n: .ends [lindex $words 1] closes $open" }
            set open ""
        } elseif {$open eq ""} {
            lappend stray "line $n: $line"
        } elseif {[string index $first 0] ne "x"} {
            dict with cells $open { lappend other "line $n: $line" }
        } else {
            set params [dict create]
            set rest [lrange $words 1 end]
            while {[llength $rest] && [regexp {^([^=]+)=(.*)$} [lindex $rest end] -> key value]} {
                dict set params $key $value
                set rest [lrange $rest 0 end-1]
            }
            if {![llength $rest]} { error "line $n: [lindex $words 0] names no cell" }
            dict with cells $open {
                lappend instances [dict create name [lindex $words 0] nodes [lrange $rest 0 end-1] cell [lindex $rest end] params $params]
            }
        }
    }
    if {$open ne ""} { error ".subckt $open has no .ends" }
    return [list $cells $stray]
}

# kit devices under a cell, nets named from the top: {path cell nets params}
proc schem::flat {cells cell {prefix ""} {map {}}} {
    variable kit
    set out {}
    foreach p [dict get $cells $cell ports] {
        if {![dict exists $map $p]} { dict set map $p $p }
    }
    foreach inst [dict get $cells $cell instances] {
        set nets [lmap node [dict get $inst nodes] {expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}}]
        set sub [dict get $inst cell]
        set path $prefix[string tolower [dict get $inst name]]
        if {[dict exists $cells $sub]} {
            set ports [dict get $cells $sub ports]
            if {[llength $ports] != [llength $nets]} {
                error "$path has [llength $nets] nodes, $sub [llength $ports] ports"
            }
            set inner [dict create]
            foreach p $ports n $nets { dict set inner $p $n }
            lappend out {*}[schem::flat $cells $sub $path. $inner]
        } elseif {[string match $kit* $sub]} {
            lappend out [list $path $sub $nets [dict get $inst params]]
        } else {
            error "$path is of $sub, neither a cell of the netlist nor a kit device"
        }
    }
    return $out
}

proc schem::netlist {sizes} {
    lassign [schem::parse [schematic::generate $sizes]] cells stray
    if {[llength $stray]} { error "lines outside a cell: $stray" }
    if {![dict exists $cells bandgap]} { error "no cell bandgap" }
    return [list $cells [schem::flat $cells bandgap]]
}

# kit devices of one kind, and those under an instance path
proc schem::of {devices cell} {
    return [lmap d $devices {expr {[lindex $d 1] eq "$schem::kit$cell" ? $d : [continue]}}]
}

# the top instance of a cell
proc schem::instance {cells cell} {
    set found {}
    foreach inst [dict get $cells bandgap instances] {
        if {[dict get $inst cell] eq $cell} { lappend found $inst }
    }
    if {[llength $found] != 1} { error "[llength $found] instances of $cell in bandgap, not 1" }
    return [lindex $found 0]
}

# the top net on a port of a top instance
proc schem::net {cells cell port} {
    set inst [schem::instance $cells $cell]
    set i [lsearch -exact [dict get $cells $cell ports] $port]
    if {$i < 0} { error "$cell has no port $port" }
    return [lindex [dict get $inst nodes] $i]
}

proc schem::of_cells {devices under} {
    return [lmap d $devices {expr {[string match $under* [lindex $d 0]] ? $d : [continue]}}]
}

proc schem::path {cells cell} {
    return [string tolower [dict get [schem::instance $cells $cell] name]].
}

# a string of two-terminal units from a net: the net after each unit
proc schem::chain {units start} {
    set left $units
    set at $start
    set out {}
    while 1 {
        set next {}
        set rest {}
        foreach u $left {
            lassign [lindex $u 2] a b
            if {$a eq $at} {
                lappend next $b
            } elseif {$b eq $at} {
                lappend next $a
            } else {
                lappend rest $u
            }
        }
        if {![llength $next]} break
        if {[llength $next] > 1} { error "the string branches at $at after [llength $out] units" }
        set at [lindex $next 0]
        set left $rest
        lappend out $at
    }
    if {[llength $left]} { error "[llength $left] units lie off the string from $start" }
    return $out
}

# R3 from Q1's emitter: the nets after 1, 2 .. units, and the dummies
proc schem::r3 {devices sizes} {
    set units {}
    set dummies {}
    foreach d [schem::of $devices res_generic_pd] {
        if {[lindex $d 2 0] eq [lindex $d 2 1]} { lappend dummies $d } else { lappend units $d }
    }
    set q [schem::of $devices pnp_05v5_[dict get $sizes pnp_device]]
    set emitters [dict create]
    foreach d $q { dict lappend emitters [lindex $d 2 2] $d }
    set q1 [lmap {e members} $emitters {expr {[llength $members] == 1 ? $e : [continue]}}]
    if {[llength $q1] != 1} { error "no single pnp on an emitter of its own: [dict keys $emitters]" }
    return [list [schem::chain $units [lindex $q1 0]] $units $dummies [lindex $q1 0]]
}

# logic levels of the trim for a code, inverters read from the netlist
proc schem::levels {devices code} {
    set level [dict create VDD 1 VSS 0]
    for {set b 0} {$b < 4} {incr b} { dict set level T$b [expr {($code >> $b) & 1}] }
    set switches {}
    set inverters {}
    foreach d $devices {
        lassign [lindex $d 2] dr g s bd
        if {($s eq "VDD" && [string match *pfet* [lindex $d 1]]) || ($s eq "VSS" && [string match *nfet* [lindex $d 1]])} {
            dict lappend inverters [list $g $dr] $s
        } else {
            lappend switches $d
        }
    }
    dict for {key supplies} $inverters {
        lassign $key g out
        if {[lsort $supplies] ne {VDD VSS}} { error "the inverter from $g to $out has sources $supplies" }
        if {![dict exists $level $g]} { error "the inverter from $g to $out has an undriven input" }
        dict set level $out [expr {![dict get $level $g]}]
    }
    return [list $level $switches]
}

# nets that reach OUT through the gates that are on; a gate half on fails
proc schem::walk {devices out code} {
    lassign [schem::levels $devices $code] level switches
    set gates [dict create]
    foreach d $switches {
        lassign [lindex $d 2] dr g s bd
        if {![dict exists $level $g]} { error "switch [lindex $d 0] has an undriven gate $g" }
        set on [expr {[string match *nfet* [lindex $d 1]] ? [dict get $level $g] : ![dict get $level $g]}]
        dict lappend gates [lsort [list $dr $s]] [list [regsub {.*__} [lindex $d 1] {}] $on]
    }
    set links {}
    dict for {pair members} $gates {
        set states [lsort -unique [lmap x $members {lindex $x 1}]]
        if {[lsort [lmap x $members {lindex $x 0}]] ne {nfet_01v8 pfet_01v8}} {
            error "[lmap x $members {lindex $x 0}] between $pair, not a transmission gate of nfet_01v8 and pfet_01v8"
        }
        if {[llength $states] != 1} { error "code $code: the gate between $pair is half on" }
        if {$states} { lappend links $pair }
    }
    set reached [list $out]
    set grown 1
    while {$grown} {
        set grown 0
        foreach pair $links {
            lassign $pair a b
            if {$a in $reached && $b ni $reached} { lappend reached $b; set grown 1 }
            if {$b in $reached && $a ni $reached} { lappend reached $a; set grown 1 }
        }
    }
    return $reached
}

# each code's tap in units from Q1, by the walk
proc schem::trim_taps {cells devices sizes} {
    lassign [schem::r3 $devices $sizes] string
    set trim [schem::of_cells $devices [schem::path $cells bgr_trim]]
    set out [schem::net $cells bgr_trim OUT]
    set taps {}
    for {set code 0} {$code < 16} {incr code} {
        set hit {}
        foreach net [schem::walk $trim $out $code] {
            set k [lsearch -exact $string $net]
            if {$k >= 0} { lappend hit [expr {$k + 1}] }
        }
        if {[llength $hit] != 1} { error "code $code: OUT reaches [llength $hit] taps of R3 ($hit)" }
        lappend taps [lindex $hit 0]
    }
    return $taps
}


# sizes.tcl with one key set or removed, at any depth
proc schem::changed {keys value} {
    set sizes $schem::sizes
    dict set sizes {*}$keys $value
    return $sizes
}

proc schem::without {keys} {
    set sizes $schem::sizes
    dict unset sizes {*}$keys
    return $sizes
}

# a refusal: the message must name what was changed
proc schem::refused {sizes word} {
    if {![catch {schematic::generate $sizes} msg]} { return "accepted" }
    if {[string first $word $msg] < 0} { return "the message does not name $word: $msg" }
    return ok
}

# the netlist of sizes.tcl

set schem::sizes [schem::sizes]
lassign [schem::netlist $schem::sizes] schem::cells schem::devices

test schematic-1.1 {the netlist holds the nine cells, and its first line names its generator} -body {
    list [lsort [dict keys $schem::cells]] [string match "* bandgap: written by blocks/bandgap/schematic.tcl*" [lindex [split [schematic::generate $schem::sizes] \n] 0]]
} -result [list [lsort $schem::names] 1]

test schematic-1.2 {the top cell's ports are VDD VSS VREF T0 T1 T2 T3} -body {
    dict get $schem::cells bandgap ports
} -result $schem::ports

test schematic-1.3 {every device is a kit device of the tt section, with the kit's count of nodes} -body {
    set kit [schem::kit_cells]
    set out {}
    foreach d $schem::devices {
        lassign $d path cell nets
        if {![dict exists $kit $cell]} {
            lappend out "$path: $cell is not in the kit"
        } elseif {[dict get $kit $cell] != [llength $nets]} {
            lappend out "$path: [llength $nets] nodes on $cell of [dict get $kit $cell]"
        }
    }
    list [expr {[llength $schem::devices] > 0}] $out
} -result {1 {}}

test schematic-1.4 {no cell holds an ideal element or any line but a subcircuit instance} -body {
    set ideal {}
    set other {}
    dict for {name cell} $schem::cells {
        foreach line [dict get $cell other] {
            if {[regexp -nocase {^line \d+: [RCLVIEFGHB]} $line]} { lappend ideal "$name $line" } else { lappend other "$name $line" }
        }
    }
    list $ideal $other
} -result {{} {}}

# the core

test schematic-2.1 {the pnps are 1 + n, Q1 alone on its emitter and n on Q2's, collector and base on VSS} -body {
    set q [schem::of $schem::devices pnp_05v5_[dict get $schem::sizes pnp_device]]
    set emitters [dict create]
    foreach d $q { dict incr emitters [lindex $d 2 2] }
    list [expr {[llength $q] == 1 + [dict get $schem::sizes n]}] [lsort -integer [dict values $emitters]] \
        [lsort -unique [lmap d $q {lrange [lindex $d 2] 0 1}]]
} -result [list 1 [lsort -integer [list 1 [dict get $schem::sizes n]]] {{VSS VSS}}]

test schematic-2.2 {res_generic_pd holds r3_units + 2 r3_dummies units, of r3_w and r3_l} -body {
    set r [schem::of $schem::devices res_generic_pd]
    list [expr {[llength $r] == [dict get $schem::sizes r3_units] + 2 * [dict get $schem::sizes r3_dummies]}] \
        [lsort -unique [lmap d $r {list [dict get [lindex $d 3] w] [dict get [lindex $d 3] l]}]]
} -result [list 1 [list [list [dict get $schem::sizes r3_w] [dict get $schem::sizes r3_l]]]]

test schematic-2.3 {R3 is one string of r3_units from Q1's emitter, with r3_dummies shorted at each end} -body {
    lassign [schem::r3 $schem::devices $schem::sizes] string units dummies q1
    set top [lindex $string end]
    list [expr {[llength $string] == [dict get $schem::sizes r3_units]}] \
        [expr {[llength [lmap d $dummies {expr {[lindex $d 2 0] eq $q1 ? 1 : [continue]}}]] == [dict get $schem::sizes r3_dummies]}] \
        [expr {[llength [lmap d $dummies {expr {[lindex $d 2 0] eq $top ? 1 : [continue]}}]] == [dict get $schem::sizes r3_dummies]}]
} -result {1 1 1}

test schematic-2.4 {the n-well of every unit of R3, the dummies with them, is R3's top node} -body {
    lassign [schem::r3 $schem::devices $schem::sizes] string
    lsort -unique [lmap d [schem::of $schem::devices res_generic_pd] {expr {[lindex $d 2 2] eq [lindex $string end]}}]
} -result 1

test schematic-2.5 {R1 is one string of r1_units of r1_device and r1_l from Q2's emitter, its body on VSS} -body {
    set r1 [lmap d [schem::of $schem::devices [dict get $schem::sizes r1_device]] {expr {[string match *.xr1_* [lindex $d 0]] ? $d : [continue]}}]
    set q [schem::of $schem::devices pnp_05v5_[dict get $schem::sizes pnp_device]]
    set emitters [dict create]
    foreach d $q { dict incr emitters [lindex $d 2 2] }
    set q2 [lmap {e c} $emitters {expr {$c == [dict get $schem::sizes n] ? $e : [continue]}}]
    set units [lmap d $r1 {list [lindex $d 0] [lindex $d 1] [lrange [lindex $d 2] 0 1]}]
    list [expr {[llength [schem::chain $units $q2]] == [dict get $schem::sizes r1_units]}] \
        [lsort -unique [lmap d $r1 {list [lindex $d 2 2] [dict get [lindex $d 3] l]}]]
} -result [list 1 [list [list VSS [dict get $schem::sizes r1_l]]]]

# q2's drain resistor continues R1's string above PTOP, R1's kind on VSS
test schematic-2.7 {the drain resistor is one string of its units, device and l from R1's top, its body on VSS} -body {
    set drain [dict get $schem::sizes drain_resistor]
    set rd [lmap d [schem::of $schem::devices [dict get $drain device]] {expr {[string match *.xrd_* [lindex $d 0]] ? $d : [continue]}}]
    set r1 [lmap d [schem::of $schem::devices [dict get $schem::sizes r1_device]] {expr {[string match *.xr1_* [lindex $d 0]] ? $d : [continue]}}]
    set q [schem::of $schem::devices pnp_05v5_[dict get $schem::sizes pnp_device]]
    set emitters [dict create]
    foreach d $q { dict incr emitters [lindex $d 2 2] }
    set q2 [lmap {e c} $emitters {expr {$c == [dict get $schem::sizes n] ? $e : [continue]}}]
    set top [lindex [schem::chain [lmap d $r1 {list [lindex $d 0] [lindex $d 1] [lrange [lindex $d 2] 0 1]}] $q2] end]
    set units [lmap d $rd {list [lindex $d 0] [lindex $d 1] [lrange [lindex $d 2] 0 1]}]
    list [expr {[llength [schem::chain $units $top]] == [dict get $drain units]}] \
        [lsort -unique [lmap d $rd {list [lindex $d 2 2] [dict get [lindex $d 3] l]}]]
} -result [list 1 [list [list VSS [dict get $schem::sizes drain_resistor l]]]]

# the core's ports after VBIAS are its taps, in order, on the trim's inputs
test schematic-2.6 {the core's taps lie at the units of trim_taps from Q1, and feed the trim in their order} -body {
    lassign [schem::r3 $schem::devices $schem::sizes] string
    set core [schem::instance $schem::cells bgr_core]
    set trim [schem::instance $schem::cells bgr_trim]
    set count [llength [dict get $schem::sizes trim_taps]]
    set nets [lrange [dict get $core nodes] 1 $count]
    list [lmap n $nets {expr {[lsearch -exact $string $n] + 1}}] [expr {[lrange [dict get $trim nodes] 0 [expr {$count - 1}]] eq $nets}]
} -result [list [dict get $schem::sizes trim_taps] 1]

# the trim

test schematic-3.1 {for each of the 16 codes the gates that are on take trim_taps of the code to OUT} -body {
    schem::trim_taps $schem::cells $schem::devices $schem::sizes
} -result [dict get $schem::sizes trim_taps]

test schematic-3.2 {the trim's OUT feeds the divider's VCTAT, and its code ports are the top's T0 to T3} -body {
    list [expr {[schem::net $schem::cells bgr_trim OUT] eq [schem::net $schem::cells bgr_divider VCTAT]}] \
        [lmap b {T0 T1 T2 T3} {schem::net $schem::cells bgr_trim $b}]
} -result {1 {T0 T1 T2 T3}}

# the tree's lines swap T0 and T1, their inverted nets with them
proc schem::swapped {text} {
    set swap {T0 T1 T1 T0 T0_B T1_B T1_B T0_B}
    set out {}
    set in 0
    set count 0
    foreach line [split $text \n] {
        if {[string match ".subckt bgr_trim *" $line]} { set in 1 }
        if {[string match ".ends bgr_trim" $line]} { set in 0 }
        if {$in && [string match Xs* $line]} {
            set line [join [lmap w [split $line " "] {expr {[dict exists $swap $w] ? [dict get $swap $w] : $w}}] " "]
            incr count
        }
        lappend out $line
    }
    if {!$count} { error "no line of the tree to swap" }
    return [join $out \n]
}

test schematic-3.3 {with T0 and T1 swapped in the tree the walk fails at the codes whose bits 0 and 1 differ} -body {
    lassign [schem::parse [schem::swapped [schematic::generate $schem::sizes]]] cells stray
    set got [schem::trim_taps $cells [schem::flat $cells bandgap] $schem::sizes]
    set bad {}
    foreach code [lsearch -all -not -exact [lmap a $got b [dict get $schem::sizes trim_taps] {expr {$a == $b}}] 1] { lappend bad $code }
    set bad
} -result {1 2 5 6 9 10 13 14}

test schematic-3.4 {every switch and inverter of the trim is of trim_switch's w and l} -body {
    set trim [schem::of_cells $schem::devices [schem::path $schem::cells bgr_trim]]
    lsort -unique [lmap d $trim {list [dict get [lindex $d 3] w] [dict get [lindex $d 3] l]}]
} -result [list [list [dict get $schem::sizes trim_switch w] [dict get $schem::sizes trim_switch l]]]

# the PTAT stages

test schematic-4.1 {each PTAT stage holds its fingers of ptat_fet, bodies on the common source, fed by the tail} -body {
    set out {}
    foreach pair [dict get $schem::sizes ptat_fingers] k {1 2 3} {
        set path [schem::path $schem::cells bgr_ptat$k]
        set in [schem::net $schem::cells bgr_ptat$k IN]
        set to [schem::net $schem::cells bgr_ptat$k OUT]
        set fets [schem::of [schem::of_cells $schem::devices $path] [dict get $schem::sizes ptat_fet]]
        set small [lmap d $fets {expr {[lindex $d 2 1] eq $in ? $d : [continue]}}]
        set large [lmap d $fets {expr {[lindex $d 2 1] eq $to ? $d : [continue]}}]
        set bodies [lsort -unique [lmap d [concat $small $large] {list [lindex $d 2 2] [lindex $d 2 3]}]]
        set source [lindex $bodies 0 0]
        set tail [lmap d [schem::of_cells $schem::devices $path] {expr {[lindex $d 2 0] eq $source && [lindex $d 2 1] eq "VBIAS" ? $d : [continue]}}]
        lappend out [list [llength $small] [llength $large]] [expr {[llength $bodies] == 1 && $source eq [lindex $bodies 0 1] && $source ni {VDD VSS}}] \
            [expr {[llength $tail] == [dict get $schem::sizes mirror_fingers ptat$k]}] \
            [lsort -unique [lmap d [concat $small $large] {list [dict get [lindex $d 3] w] [dict get [lindex $d 3] l]}]]
    }
    set out
} -result [concat {*}[lmap pair [dict get $schem::sizes ptat_fingers] {
    list $pair 1 1 [list [list [dict get $schem::sizes ptat_w] [dict get $schem::sizes ptat_l]]]}]]

test schematic-4.2 {the stages run from VCTAT_HALF of the divider to VREF in their order} -body {
    list [expr {[schem::net $schem::cells bgr_ptat1 IN] eq [schem::net $schem::cells bgr_divider VCTAT_HALF]}] \
        [expr {[schem::net $schem::cells bgr_ptat1 OUT] eq [schem::net $schem::cells bgr_ptat2 IN]}] \
        [expr {[schem::net $schem::cells bgr_ptat2 OUT] eq [schem::net $schem::cells bgr_ptat3 IN]}] \
        [schem::net $schem::cells bgr_ptat3 OUT]
} -result {1 1 1 VREF}

# the divider

# the upper stack has its gates on VCTAT, the lower on VCTAT_HALF
test schematic-5.1 {the divider's stacks run VCTAT_HALF to VSS and down to VCTAT_HALF, bodies on their sources, of w_lower and w_upper} -body {
    set divider [dict get $schem::sizes divider]
    set path [schem::path $schem::cells bgr_divider]
    set ctat [schem::net $schem::cells bgr_divider VCTAT]
    set half [schem::net $schem::cells bgr_divider VCTAT_HALF]
    set fets [lmap d [schem::of [schem::of_cells $schem::devices $path] [dict get $divider fet]] {
        expr {[dict get [lindex $d 3] l] eq [dict get $divider l] ? $d : [continue]}}]
    set out {}
    foreach gate [list $ctat $half] source [list $half VSS] w [list w_upper w_lower] {
        set stack [lmap d $fets {expr {[lindex $d 2 1] eq $gate ? $d : [continue]}}]
        set string [schem::chain [lmap d $stack {list [lindex $d 0] [lindex $d 1] [list [lindex $d 2 0] [lindex $d 2 2]]}] $source]
        lappend out [expr {[llength $string] == [dict get $divider series]}] \
            [lsort -unique [lmap d $stack {lindex $d 2 3}]] [lsort -unique [lmap d $stack {dict get [lindex $d 3] w}]]
    }
    set out
} -result [list 1 [schem::net $schem::cells bgr_divider VCTAT_HALF] [dict get $schem::sizes divider w_upper] \
               1 VSS [dict get $schem::sizes divider w_lower]]

# the decoupling

# 5 pF at 2 fF/um2 is 2500 um2, a square of 50 um
test schematic-6.1 {vref_cap_pf of 5 places one cap_mim_m3_1 of 50 x 50 um from VREF to VSS, and 0 none} -body {
    lassign [schem::netlist [dict replace $schem::sizes vref_cap_pf 5]] cells devices
    set caps [schem::of $devices cap_mim_m3_1]
    list [lmap d $caps {concat [lindex $d 2] [dict get [lindex $d 3] w] [dict get [lindex $d 3] l]}] \
        [llength [schem::of [lindex [schem::netlist [dict replace $schem::sizes vref_cap_pf 0]] 1] cap_mim_m3_1]]
} -result {{{VREF VSS 50.00 50.00}} 0}

# refusals, each on sizes.tcl with one key changed

test schematic-7.1 {a missing key is refused by name} -body {
    set out {}
    foreach key {pnp_device n r1_device r1_l r1_units r3_device r3_w r3_l r3_units r3_dummies trim_taps trim_default
                 ptat_fet ptat_w ptat_l ptat_fingers mirror mirror_fingers tail amp buffer divider ptat_load startup
                 trim_switch vref_cap_pf drain_resistor} {
        set r [schem::refused [dict remove $schem::sizes $key] $key]
        if {$r ne "ok"} { lappend out "$key: $r" }
    }
    set out
} -result {}

# a key missing from a nested dict may not take the value of another
test schematic-7.2 {a missing key of a nested dict is refused by name} -body {
    set out {}
    foreach key {mirror tail amp buffer divider ptat_load trim_switch drain_resistor mirror_fingers startup} {
        dict for {inner value} [dict get $schem::sizes $key] {
            set paths [expr {$key eq "startup" ? [lmap leaf [dict keys $value] {list $key $inner $leaf}] : [list [list $key $inner]]}]
            foreach keys $paths {
                set r [schem::refused [schem::without $keys] [lindex $keys end]]
                if {$r ne "ok"} { lappend out "$keys: $r" }
            }
        }
    }
    set out
} -result {}

test schematic-7.3 {a finger count that is not a whole number is refused, naming the value} -body {
    set out {}
    set counts {n r1_units r3_units r3_dummies {mirror series} {amp fingers} {buffer fingers} {divider series} {ptat_load fingers}
                {startup pullup count} {drain_resistor units} {mirror_fingers q1} {mirror_fingers q2} {mirror_fingers amp}
                {mirror_fingers buffer} {mirror_fingers ptat1} {mirror_fingers ptat2} {mirror_fingers ptat3}}
    foreach keys $counts {
        set bad [expr {[dict get $schem::sizes {*}$keys] + 0.5}]
        set r [schem::refused [schem::changed $keys $bad] $bad]
        if {$r ne "ok"} { lappend out "$keys: $r" }
    }
    foreach k {0 1 2} side {0 1 0} {
        set stages [dict get $schem::sizes ptat_fingers]
        set bad [expr {[lindex $stages $k $side] + 0.5}]
        lset stages $k $side $bad
        set r [schem::refused [dict replace $schem::sizes ptat_fingers $stages] $bad]
        if {$r ne "ok"} { lappend out "ptat_fingers stage [expr {$k + 1}] side $side: $r" }
    }
    set out
} -result {}

test schematic-7.4 {a tap at 0 or past R3's top is refused, a first tap at 1 is not} -body {
    set taps [dict get $schem::sizes trim_taps]
    set top [dict get $schem::sizes r3_units]
    list [schem::refused [dict replace $schem::sizes trim_taps [lreplace $taps 0 0 0]] "trim tap 0 "] \
        [schem::refused [dict replace $schem::sizes trim_taps [lreplace $taps end end [expr {$top + 1}]]] "trim tap [expr {$top + 1}] "] \
        [catch {schematic::generate [dict replace $schem::sizes trim_taps [lreplace $taps 0 0 1]]}]
} -result {ok ok 0}

test schematic-7.5 {taps that do not rise are refused: two swapped, and one twice} -body {
    set taps [dict get $schem::sizes trim_taps]
    list [schem::refused [dict replace $schem::sizes trim_taps [lreplace $taps 1 2 [lindex $taps 2] [lindex $taps 1]]] "do not rise"] \
        [schem::refused [dict replace $schem::sizes trim_taps [lreplace $taps 1 1 [lindex $taps 0]]] "do not rise"]
} -result {ok ok}

test schematic-7.6 {taps that do not end at R3's top are refused} -body {
    schem::refused [dict replace $schem::sizes r3_units [expr {[dict get $schem::sizes r3_units] + 1}]] "R3's top"
} -result ok

# the cell's ports are T0 to T3, so the trim has 16 taps
test schematic-7.7 {8 and 32 taps are refused} -body {
    set taps [dict get $schem::sizes trim_taps]
    set top [dict get $schem::sizes r3_units]
    set many {}
    for {set k [expr {$top - 31}]} {$k <= $top} {incr k} { lappend many $k }
    list [schem::refused [dict replace $schem::sizes trim_taps [lmap {a b} $taps {set b}]] taps] \
        [schem::refused [dict replace $schem::sizes trim_taps $many] taps]
} -result {ok ok}

test schematic-7.8 {a stage whose large side is not larger is refused, one finger larger is not} -body {
    set out {}
    foreach k {0 1 2} {
        set f1 [lindex [dict get $schem::sizes ptat_fingers] $k 0]
        foreach f2 [list $f1 [expr {$f1 - 1}]] {
            set stages [lreplace [dict get $schem::sizes ptat_fingers] $k $k [list $f1 $f2]]
            lappend out [schem::refused [dict replace $schem::sizes ptat_fingers $stages] "stage [expr {$k + 1}] is $f1:$f2"]
        }
        set stages [lreplace [dict get $schem::sizes ptat_fingers] $k $k [list $f1 [expr {$f1 + 1}]]]
        lappend out [catch {schematic::generate [dict replace $schem::sizes ptat_fingers $stages]}]
    }
    set out
} -result {ok ok 0 ok ok 0 ok ok 0}

test schematic-7.9 {ptat_fingers of 2 and of 4 stages are refused} -body {
    set stages [dict get $schem::sizes ptat_fingers]
    list [schem::refused [dict replace $schem::sizes ptat_fingers [lrange $stages 0 1]] "2 stages"] \
        [schem::refused [dict replace $schem::sizes ptat_fingers [concat $stages [lrange $stages 0 0]]] "4 stages"]
} -result {ok ok}

test schematic-7.10 {odd amp and buffer shares are refused} -body {
    lmap key {amp buffer} {
        set odd [expr {[dict get $schem::sizes mirror_fingers $key] + 1}]
        schem::refused [schem::changed [list mirror_fingers $key] $odd] "mirror_fingers $key is $odd"
    }
} -result {ok ok}

# one op at tt

# the kit's tt section, file by file
proc schem::models {} {
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out {}
    set in 0
    foreach line [split [schem::slurp [file join $dir sky130.lib.spice]] \n] {
        if {[regexp {^\.lib tt\s*$} $line]} {
            set in 1
        } elseif {$in && [string match .endl* $line]} {
            return [join $out \n]
        } elseif {$in && [regexp {^\.include\s+"?([^"\s]+)} $line -> f]} {
            lappend out ".include [file join $dir $f]"
        } elseif {$in && [string match .* $line]} {
            lappend out $line
        }
    }
    error "the kit's combined library has no section tt"
}

test schematic-8.1 {one op at tt, 27 C, 1.8 V and the default code puts VREF inside 0.55 to 0.70 V} -body {
    set code [dict get $schem::sizes trim_default]
    set bits [lmap b {0 1 2 3} {expr {($code >> $b) & 1 ? "vdd" : "0"}}]
    set circuit "[schematic::generate $schem::sizes]\nVdd vdd 0 1.8\nXdut vdd 0 vref [join $bits { }] bandgap\n"
    append circuit ".nodeset v(xdut.vbias)=1.3 v(xdut.vctat)=1.08 v(xdut.vctat_half)=0.54 v(xdut.vptat1)=0.6 v(xdut.vptat2)=0.64 v(vref)=0.68"
    set units [pdrs0::units $circuit ""]
    pdrs0::check $units [expr {[dict get $schem::sizes r3_units] + 2 * [dict get $schem::sizes r3_dummies]}]
    set dir [file join $schem::scratch op_tt]
    file mkdir $dir
    set deck [file join $dir op_tt.sp]
    set fh [open $deck w]
    puts $fh "* schematic test: the bandgap at tt, 27 C, 1.8 V\n[schem::models]\n.temp 27\n$circuit\n.control\n[pdrs0::lines $units]\nop\nlet vref_v = v(vref)\nprint vref_v\n[pdrs0::probe $units]\n.endc\n.end"
    close $fh
    set out [pdrs0::ngspice $deck {"set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"}]
    set found [regexp -all -inline -line {^\s*vref_v\s*=\s*(\S+)\s*$} $out]
    if {[llength $found] != 2 || ![regexp $pdrs0::number [lindex $found 1]]} { error "no one line 'vref_v = number' in the output" }
    set vref [lindex $found 1]
    set imax [pdrs0::judge [pdrs0::junction_max $out $units]]
    puts [format "bandgap at tt, 27 C, 1.8 V, code %d: VREF %.4f V; largest R3 junction current %.3g A" $code $vref $imax]
    expr {$vref >= 0.55 && $vref <= 0.70}
} -result 1

# start-up
test schematic-9.1 {the start-up senses R3's top, its pull-ups run from VDD to S with gates on VSS, and its device pulls VBIAS} -body {
    lassign [schem::r3 $schem::devices $schem::sizes] string
    set startup [dict get $schem::sizes startup]
    set under [schem::of_cells $schem::devices xcore.xstartup.]
    set pull [lmap d $under {expr {[string match *.xpullup_* [lindex $d 0]] ? $d : [continue]}}]
    set sense [lmap d $under {expr {[string match *.xsense_* [lindex $d 0]] ? $d : [continue]}}]
    set switch [lmap d $under {expr {[string match *.xswitch_* [lindex $d 0]] ? $d : [continue]}}]
    set units [lmap d $pull {list [lindex $d 0] [lindex $d 1] [list [lindex $d 2 2] [lindex $d 2 0]]}]
    set chain [schem::chain $units VDD]
    set s [lindex $chain end]
    list [llength $chain] [lsort -unique [lmap d $pull {lindex $d 2 1}]] \
        [lmap d $sense {list [lindex $d 2 0] [expr {[lindex $d 2 1] eq [lindex $string end]}] [lindex $d 2 2]}] \
        [lmap d $switch {list [lindex $d 2 0] [expr {[lindex $d 2 1] eq $s}] [lindex $d 2 2]}] \
        [expr {[llength $under] == [llength $pull] + 2}]
} -result [list [dict get $schem::sizes startup pullup count] VSS [list [list xcore.xstartup.S 1 VSS]] [list [list VBIAS 1 VSS]] 1]

cleanupTests
