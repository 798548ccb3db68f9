#!/usr/bin/env tclsh
namespace eval mimb {
    variable model sky130_fd_pr__cap_mim_m3_1
    # drive of the capacitance runs, Hz
    variable freq 1e6
    # reciprocity of the matrix, relative to its largest entry
    variable reciprocity 1e-6
}
source [file join [file dirname [info script]] lib.tcl]

# ports of the cell's subcircuit, upper case
proc mimb::ports {text cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "the netlist holds no .subckt $cell"
    }
    return [string toupper [regexp -all -inline {\S+} $ports]]
}

# units a top-plate net, from the cell's device lines
proc mimb::units {text cell} {
    variable model
    # every quantifier lazy: tcl takes the greed of the whole match from its
    # first one, and a greedy match ran on to the last .ends of the netlist
    set body [regexp -nocase -inline "\\n\\.subckt\\s+?$cell\\s.*?\\n\\.ends" \n$text]
    if {![llength $body]} { error "the netlist holds no .subckt $cell ... .ends" }
    set out [dict create]
    foreach line [split [lindex $body 0] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $f 0] 0]] ne "X"} continue
        if {![string equal -nocase [lindex $f 3] $model]} continue
        set top [string toupper [lindex $f 1]]
        set bottom [string toupper [lindex $f 2]]
        if {$bottom ne "BOT"} { error "unit [lindex $f 0] has its bottom plate on $bottom, not BOT" }
        if {$top eq "BOT"} continue
        dict incr out $top
    }
    return $out
}

# one deck: every port on a source, each driven in turn
proc mimb::deck {header netlist cell ports} {
    variable freq
    set out "mim_balance: capacitance matrix of $cell at [format %g $freq] Hz\n"
    append out ".include $header\n.include $netlist\n"
    foreach p $ports { append out "V_$p n_$p 0 dc 0 ac 0\n" }
    append out "Xdut [lmap p $ports {string cat n_ $p}] $cell\n.control\n"
    set last ""
    foreach d $ports {
        if {$last ne ""} { append out "alter @v_$last\[acmag\] = 0\n" }
        append out "alter @v_$d\[acmag\] = 1\nac lin 1 $freq $freq\n"
        foreach p $ports {
            append out "let c_${d}_$p = imag(i(v_$p)) / (2 * pi * $freq)\n"
        }
        append out "print [lmap p $ports {string cat c_ $d _ $p}]\n"
        set last $d
    }
    append out ".endc\n.end\n"
    return $out
}

# coupling capacitance of each pair of ports, F, from the printed matrix
proc mimb::matrix {out ports} {
    variable reciprocity
    set m [dict create]
    set largest 0.0
    foreach d $ports {
        foreach p $ports {
            set v [bg::figure $out [string tolower "c_${d}_$p"]]
            dict set m $d $p $v
            set largest [expr {max($largest, abs($v))}]
        }
    }
    if {$largest == 0} { error "the capacitance matrix is all zero" }
    set pairs [dict create]
    foreach d $ports {
        foreach p $ports {
            if {$d eq $p} continue
            set a [dict get $m $d $p]
            set b [dict get $m $p $d]
            if {abs($a - $b) > $reciprocity * $largest} {
                error "the matrix is not reciprocal: $d to $p reads $a F, $p to $d $b F"
            }
            if {$a < 0} { error "the coupling of $d and $p reads negative ($a F)" }
            dict set pairs $d $p $a
        }
    }
    return $pairs
}

# balance figures of capacitors C1 .. Ck with unit counts caps, fF and %:
# equal caps against each other, a cap of two others' units against their
# sum, and equal caps' couplings to each other cap
proc mimb::figures {caps pairs} {
    set k [llength $caps]
    for {set i 1} {$i <= $k} {incr i} {
        set c($i) [expr {[dict get $pairs C$i BOT] * 1e15}]
    }
    set out [dict create]
    for {set i 1} {$i <= $k} {incr i} {
        for {set j [expr {$i + 1}]} {$j <= $k} {incr j} {
            set ni [lindex $caps $i-1]
            set nj [lindex $caps $j-1]
            if {$ni == $nj} {
                set pct [expr {200.0 * abs($c($i) - $c($j)) / ($c($i) + $c($j))}]
                if {![dict exists $out equal_pct] || $pct > [dict get $out equal_pct]} {
                    dict set out equal_pct $pct
                    dict set out equal_pair "C$i C$j"
                }
                for {set m 1} {$m <= $k} {incr m} {
                    if {$m == $i || $m == $j} continue
                    set ff [expr {1e15 * abs([dict get $pairs C$i C$m] - [dict get $pairs C$j C$m])}]
                    if {![dict exists $out coupling_ff] || $ff > [dict get $out coupling_ff]} {
                        dict set out coupling_ff $ff
                        dict set out coupling_of "C$i C$j to C$m"
                    }
                }
            }
            for {set m 1} {$m <= $k} {incr m} {
                if {$m == $i || $m == $j || [lindex $caps $m-1] != $ni + $nj} continue
                set pct [expr {100.0 * abs($c($m) - $c($i) - $c($j)) / ($c($i) + $c($j))}]
                if {![dict exists $out sum_pct] || $pct > [dict get $out sum_pct]} {
                    dict set out sum_pct $pct
                    dict set out sum_of "C$m C$i+C$j"
                }
            }
        }
    }
    if {![dict exists $out equal_pct]} {
        error "no two capacitors of {$caps} have equal unit counts; nothing to balance"
    }
    return $out
}

# kit's unit capacitance at the header's corner, fF: the card's area
# coefficient over the plate grown by its dw, as ngspice evaluates it
proc mimb::unit_ff {header w l} {
    set text [bg::slurp $header]
    if {![regexp -line {^\.param\s+corner_factor\s*=\s*(\S+)\s*$} $text -> factor]} {
        error "the header sets no corner_factor"
    }
    if {![regexp $pdrs0::number $factor]} { error "the header's corner_factor is '$factor', not a number" }
    # the card's mismatch and process terms are left out
    foreach switch {MC_MM_SWITCH MC_PR_SWITCH} {
        if {![regexp -line "^\\.param\\s+$switch\\s*=\\s*0\\s*\$" $text]} {
            error "the header does not set $switch=0, and the hand figure leaves out its terms"
        }
    }
    set files [regexp -all -inline -line {^\.include\s+(\S*parameters_cap_\S+\.spice)\s*$} $text]
    if {[llength $files] != 2} { error "the header includes [expr {[llength $files] / 2}] cap parameter files, not 1" }
    set cap [bg::slurp [lindex $files 1]]
    foreach key {ca dw} {
        set re "^\\.param\\s+sw_cap_mim_$key\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}"
        if {![regexp -line $re $cap -> base slope]} {
            error "[lindex $files 1] has no sw_cap_mim_$key of the form {A+corner_factor*B}"
        }
        foreach v [list $base $slope] {
            if {![regexp $pdrs0::number [string trim $v]]} { error "sw_cap_mim_$key holds '$v', not a number" }
        }
        set $key [expr {$base + $factor * $slope}]
    }
    set grow [expr {$dw * 1e6}]
    return [expr {$ca * ($w + $grow) * ($l + $grow) * 1e15}]
}

proc mimb::run {argv} {
    variable model
    if {[llength $argv] != 1} { error "usage: mim_balance.tcl CELL" }
    set cell [lindex $argv 0]
    set dir [bg::env SIGNOFF_DIR]
    set header [bg::env SIGNOFF_HEADER]
    set netlist [bg::env SIGNOFF_NETLIST]
    lassign [pb::entry $cell] prim p
    if {$prim ne "mim_array"} { error "$cell is a $prim, not a mim_array" }
    set caps [dict get $p caps]
    set k [llength $caps]

    # ports and units against the sweep entry
    set text [bg::slurp $netlist]
    set ports [mimb::ports $text $cell]
    set want {}
    for {set i 1} {$i <= $k} {incr i} { lappend want C$i }
    lappend want BOT
    if {$ports ne $want} { error "the subcircuit's ports are {$ports}, not {$want}" }
    set units [mimb::units $text $cell]
    foreach net [dict keys $units] {
        if {$net ni $want} { error "[dict get $units $net] unit(s) have their top plate on $net, no port of $cell" }
    }
    for {set i 1} {$i <= $k} {incr i} {
        set n [expr {[dict exists $units C$i] ? [dict get $units C$i] : 0}]
        if {$n != [lindex $caps $i-1]} {
            error "C$i has $n units in the netlist; the sweep gives [lindex $caps $i-1]"
        }
    }

    set deck [file join $dir mim_balance.sp]
    bg::spit $deck [mimb::deck $header $netlist $cell $ports]
    set out [pdrs0::ngspice $deck $bg::init]
    bg::spit [file join $dir mim_balance.out] $out
    set pairs [mimb::matrix $out $ports]
    set f [mimb::figures $caps $pairs]

    set unit [mimb::unit_ff $header [dict get $p w] [dict get $p l]]
    puts [format "unit_hand_ff = %.4f" $unit]
    for {set i 1} {$i <= $k} {incr i} {
        set c [expr {[dict get $pairs C$i BOT] * 1e15}]
        puts [format "c${i}_ff = %.4f" $c]
        # + 0.0 prints a nil wiring as 0, not -0
        puts [format "c${i}_wiring_ff = %.4f" [expr {$c - [lindex $caps $i-1] * $unit + 0.0}]]
        for {set m [expr {$i + 1}]} {$m <= $k} {incr m} {
            puts [format "c${i}_c${m}_ff = %.4f" [expr {[dict get $pairs C$i C$m] * 1e15}]]
        }
    }
    puts "* equal: [dict get $f equal_pair]"
    puts [format "equal_pct = %.4f" [dict get $f equal_pct]]
    if {[dict exists $f sum_pct]} {
        puts "* sum: [dict get $f sum_of]"
        puts [format "sum_pct = %.4f" [dict get $f sum_pct]]
    }
    if {[dict exists $f coupling_ff]} {
        puts "* coupling: [dict get $f coupling_of]"
        puts [format "coupling_ff = %.4f" [dict get $f coupling_ff]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mimb::run $::argv} msg]} {
        puts stderr "mim_balance: $msg"
        exit 1
    }
}
