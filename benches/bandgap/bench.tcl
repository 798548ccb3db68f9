namespace eval bg {
    variable root  [file normalize [file join [file dirname [info script]] .. ..]]
    variable cell  bandgap
    variable ports {VDD VSS VREF T0 T1 T2 T3}
    # .spiceinit lines of signoff's own runs
    variable init {
        "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    # largest difference between the tc sweep and its ops at VREF, V
    variable off_limit 10e-6
    # a sweep value within this of a wanted point is that point
    variable match 1e-9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
# the sizing's library: pd_rs0, the vref window of the locked limits, files
source [file join [file dirname [info script]] .. .. sizing lib.tcl]

proc bg::env {name {empty 0}} {
    if {![info exists ::env($name)] || (!$empty && [string trim $::env($name)] eq "")} {
        error "$name is not set (signoff run sets it)"
    }
    return [string trim $::env($name)]
}

# every variable of signoff's command benches, read before any run; the
# seed is empty but for mismatch samples
proc bg::settings {} {
    set out [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP
                  SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_RES} {
        dict set out $name [bg::env $name]
    }
    dict set out SIGNOFF_SEED [bg::env SIGNOFF_SEED 1]
    if {![regexp {^[0-9]*$} [dict get $out SIGNOFF_SEED]]} { error "SIGNOFF_SEED '[dict get $out SIGNOFF_SEED]' is no seed" }
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        bg::number [dict get $out $name] $name
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set file [file normalize [dict get $out $name]]
        if {![file isfile $file] || ![file readable $file]} { error "$name names no readable file: [dict get $out $name]" }
        dict set out $name $file
    }
    set dir [file normalize [dict get $out SIGNOFF_DIR]]
    if {![file isdirectory $dir]} { error "SIGNOFF_DIR is no folder: [dict get $out SIGNOFF_DIR]" }
    dict set out SIGNOFF_DIR $dir
    return $out
}

proc bg::number {value what} {
    variable number
    set value [string trim $value]
    if {![regexp $number $value] || abs(double($value)) > 1e30} { error "$what '$value' is not a number" }
    return [expr {double($value)}]
}

interp alias {} bg::slurp {} size::slurp
interp alias {} bg::spit {} size::spit

# sizes.tcl as a dict
proc bg::sizes {{file ""}} {
    variable root
    if {$file eq ""} { set file [file join $root blocks bandgap sizes.tcl] }
    set sizes {}
    source $file
    return $sizes
}

# units of R3 the netlist must hold: r3_units and two rows of r3_dummies
proc bg::expected_units {sizes} {
    foreach key {r3_units r3_dummies} {
        if {![dict exists $sizes $key]} { error "sizes.tcl gives no $key" }
        set v [dict get $sizes $key]
        if {![string is integer -strict $v] || $v < 0} { error "sizes.tcl gives $key = $v, not a whole number" }
    }
    return [expr {[dict get $sizes r3_units] + 2 * [dict get $sizes r3_dummies]}]
}

# ports of the cell as the netlist declares them, in its order
proc bg::cell_ports {text} {
    variable cell
    variable ports
    set found [regexp -all -inline -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(\[^\\n\]*)\$" $text]
    if {[llength $found] != 2} {
        error "the netlist holds [expr {[llength $found] / 2}] definitions of .subckt $cell, not 1"
    }
    set have {}
    foreach w [regexp -all -inline {\S+} [lindex $found 1]] {
        if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} break
        lappend have [string toupper $w]
    }
    if {[lsort $have] ne [lsort $ports] || [llength $have] != [llength $ports]} {
        error ".subckt $cell has ports {$have}, not {$ports}"
    }
    return $have
}

# the count of code pins among the ports
proc bg::bits {ports} { return [llength [lsearch -all -regexp $ports {^T[0-9]+$}]] }

proc bg::check_code {code bits} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "the trim code '$code' is not a whole number from 0 to [expr {(1 << $bits) - 1}]"
    }
}

# the code's pins: a high bit on the bench's vdd net, a low one on 0
proc bg::code_lines {code bits} {
    bg::check_code $code $bits
    set out {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend out [expr {($code >> $b) & 1 ? "Vt$b t$b vdd 0" : "Vt$b t$b 0 0"}]
    }
    return $out
}

# supply, code pins and the instance, nodes in the order of the netlist's ports.
# source, if given, is the supply's value text in place of vdd (a ramp, or
# an ac term); pins "sources" drives the code pins from dc sources
proc bg::top {ports vdd code {source ""} {pins tied}} {
    variable cell
    set bits [bg::bits $ports]
    set nets [dict create VDD vdd VSS 0 VREF vref]
    for {set b 0} {$b < $bits} {incr b} { dict set nets T$b t$b }
    set nodes {}
    foreach p $ports {
        if {![dict exists $nets $p]} { error "port $p of .subckt $cell is no code pin T0..T[expr {$bits - 1}]" }
        lappend nodes [dict get $nets $p]
    }
    if {$source eq ""} { set source $vdd }
    set lines [list "Vdd vdd 0 $source"]
    switch -- $pins {
        tied    { lappend lines {*}[bg::code_lines $code $bits] }
        sources { lappend lines {*}[bg::code_sources $code $bits $vdd] }
        default { error "code pins '$pins' are neither tied nor sources" }
    }
    lappend lines "Xdut [join $nodes { }] $cell"
    return [join $lines \n]
}

# R3's units under xdut, counted against sizes.tcl
proc bg::units {cells top sizes} {
    set units [pdrs0::units "$cells\n$top" xdut]
    pdrs0::check $units [bg::expected_units $sizes]
    return $units
}

# the starting hint on the labelled nets; vdd is the supply of the first solve
proc bg::nodeset {vdd} {
    set vbias [format %.3f [expr {[bg::number $vdd vdd] - 0.5}]]
    return ".nodeset v(xdut.vbias)=$vbias v(xdut.vctat)=1.0 v(xdut.vctat_half)=0.5 v(xdut.vptat1)=0.55 v(xdut.vptat2)=0.6 v(vref)=0.64"
}

# the whole deck. the tolerances are tight because at the defaults the tc
# sweep at tt read VREF 0.22 mV off its op at 25 C, and two solves of one
# point differed by 12 uV; with these, solves from two hints agree within
# 0.02 uV at tt, ss and ff
proc bg::deck {title settings top units vdd control {options "reltol=1e-6 vntol=1e-9 abstol=1e-15"} {nodeset ""}} {
    set lines [list $title]
    lappend lines ".include [dict get $settings SIGNOFF_HEADER]"
    lappend lines ".include [dict get $settings SIGNOFF_NETLIST]"
    if {$nodeset eq ""} { set nodeset [bg::nodeset $vdd] }
    lappend lines $top $nodeset
    lappend lines ".options $options"
    lappend lines ".control" "set nobreak" [pdrs0::lines $units]
    lappend lines {*}$control
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# one ngspice run in the run's folder, its log kept as NAME.out: the log
# text, or "" if there is none, and the failure, or "" for a clean run
proc bg::attempt {settings name deck} {
    variable init
    set dir [dict get $settings SIGNOFF_DIR]
    set file [file join $dir $name.sp]
    set log [file join $dir $name.out]
    bg::spit $file $deck
    file delete $log
    set failure ""
    if {[catch {pdrs0::ngspice $file $init ngspice $log} msg]} { set failure $msg }
    set out [expr {[file exists $log] ? [bg::slurp $log] : ""}]
    return [list $out $failure]
}

# temperatures of the analyses as ngspice reports them
proc bg::temps {text} {
    set out {}
    foreach {all t} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) and TNOM} $text] {
        lappend out [bg::number $t "the analysis temperature"]
    }
    return $out
}

# figures of a run that failed are printed all the same, then the failure
# and any error of reading them decide
proc bg::finish {failure body} {
    set rc [catch {uplevel 1 $body} msg]
    if {$failure ne "" && $rc} { error "$failure; reading its log: $msg" }
    if {$failure ne ""} { error $failure }
    if {$rc} { error $msg }
}

proc bg::quote {text} { return [regsub -all {[][\\.*+?(){}^$|]} $text {\\&}] }

# the one line 'NAME = number'
proc bg::figure {text name} {
    set found [regexp -all -inline -line "^\\s*[bg::quote $name]\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines '$name = number' in the ngspice output, not 1"
    }
    return [bg::number [lindex $found 1] "the line '$name ='"]
}

# the one table that 'print VECTOR' writes after a dc sweep: {x y} pairs
proc bg::table {text sweep vector} {
    set lines [split [string map {\r ""} $text] \n]
    set heads [lsearch -all -regexp $lines "^Index\\s+[bg::quote $sweep]\\s+[bg::quote $vector]\\s*\$"]
    if {[llength $heads] != 1} {
        error "[llength $heads] tables of $vector against $sweep in the ngspice output, not 1"
    }
    set i [expr {[lindex $heads 0] + 1}]
    if {[regexp {^-+\s*$} [lindex $lines $i]]} { incr i }
    set out {}
    for {} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+(\S+)\s*$} $line -> index x y]} {
            if {[regexp {^\s*[0-9]+\s} $line]} { error "garbled row in the table of $vector: [string trim $line]" }
            break
        }
        if {$index != [llength $out]} { error "row $index of the $vector table follows row [expr {[llength $out] - 1}]" }
        lappend out [list [bg::number $x "$sweep in row $index"] [bg::number $y "$vector in row $index"]]
    }
    if {![llength $out]} { error "the table of $vector against $sweep has no row" }
    return $out
}

# the sweep holds the points from start to stop by step, in order
proc bg::grid {table start stop step} {
    variable match
    set n [expr {round(($stop - $start) / double($step)) + 1}]
    if {[llength $table] != $n} { error "the sweep has [llength $table] points, not the $n from $start to $stop by $step" }
    set k 0
    foreach row $table {
        set want [expr {$start + $k * $step}]
        if {abs([lindex $row 0] - $want) > $match * max(1.0, abs($want))} {
            error "point $k of the sweep lies at [lindex $row 0], not $want"
        }
        incr k
    }
    return $n
}

# the sweep at x: its own point, else linear between the two around it
proc bg::at {table x} {
    variable match
    foreach row $table {
        if {abs([lindex $row 0] - $x) <= $match * max(1.0, abs($x))} { return [lindex $row 1] }
    }
    set rows [lsort -real -index 0 $table]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] x0 y0
        lassign [lindex $rows $i] x1 y1
        if {$x0 < $x && $x < $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    error "the sweep has no points around $x"
}

# box TC in ppm/C over the span of the sweep
proc bg::box {table} {
    if {[llength $table] < 2} { error "a box needs two points or more, not [llength $table]" }
    set xs [lmap row $table {lindex $row 0}]
    set ys [lmap row $table {lindex $row 1}]
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set mean [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
    if {$span <= 0} { error "the sweep spans no temperature" }
    if {$mean <= 0} { error "the mean of VREF, $mean V, is not positive" }
    return [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) / ($mean * $span) * 1e6}]
}

# sweep less op at each op's temperature, V
proc bg::departures {table ops} {
    set out [dict create]
    dict for {x v} $ops {
        dict set out $x [expr {[bg::at $table $x] - $v}]
    }
    return $out
}

proc bg::judge_off {departures} {
    variable off_limit
    set bad {}
    dict for {x d} $departures {
        if {abs($d) > $off_limit} { lappend bad [format "%.2f uV at %g" [expr {$d * 1e6}] $x] }
    }
    if {[llength $bad]} {
        error "the sweep departs from its ops by more than [format %g [expr {$off_limit * 1e6}]] uV at VREF: [join $bad {, }]"
    }
    return $departures
}

# largest |y - y(ref)| over the sweep, with y(ref) the sweep's own point
proc bg::largest_departure {table ref} {
    variable match
    set at {}
    foreach row $table {
        if {abs([lindex $row 0] - $ref) <= $match * max(1.0, abs($ref))} { lappend at [lindex $row 1] }
    }
    if {[llength $at] != 1} { error "the sweep has [llength $at] points at $ref, not 1" }
    set max 0.0
    foreach row $table {
        set d [expr {abs([lindex $row 1] - [lindex $at 0])}]
        if {$d > $max} { set max $d }
    }
    return $max
}

proc bg::divider_err_mv {vctat vctat_half} {
    return [expr {1000 * ($vctat_half - $vctat / 2.0)}]
}

# largest junction current of the probed units, judged
proc bg::junction {out units} {
    set imax [pdrs0::junction_max $out $units]
    puts [format "junction_max_a = %.4g" $imax]
    pdrs0::judge $imax
    return $imax
}

# settings, top, units, code bits and default code of a run; source and
# pins as for bg::top
proc bg::setup {vdd {source ""} {pins tied}} {
    set settings [bg::settings]
    set cells [bg::slurp [dict get $settings SIGNOFF_NETLIST]]
    set sizes [bg::sizes]
    if {![dict exists $sizes trim_default]} { error "sizes.tcl gives no trim_default" }
    set ports [bg::cell_ports $cells]
    set default [dict get $sizes trim_default]
    set top [bg::top $ports $vdd $default $source $pins]
    set units [bg::units $cells $top $sizes]
    return [list $settings $top $units [bg::bits $ports] $default]
}

# the analyses of a log all ran at SIGNOFF_TEMP; what names them in the
# error. one: the log holds a single analysis
proc bg::ran_at {out temp what {one 0}} {
    set temps [bg::temps $out]
    if {!$one} { set temps [lsort -unique $temps] }
    if {[llength $temps] != 1 || abs([lindex $temps 0] - $temp) > 1e-6} {
        error "$what ran at {$temps} C, not at SIGNOFF_TEMP = $temp C"
    }
}

# a bench's main: any error exits 1 with its message
proc bg::main {name body} {
    if {[catch {uplevel #0 $body} msg]} {
        puts stderr "$name: $msg"
        exit 1
    }
    exit 0
}

# the band about the settled value
namespace eval bg {
    variable band 0.01
    # the band must hold over this share of the transient at its end
    variable hold 0.1
}

# the vref row's window of the locked limits, {min max} in V
proc bg::window {} {
    variable root
    return [size::vref_window [file join $root signoff bandgap.limits.toml]]
}

# time from t0 until VREF stays within the band of its value at tend, s.
# a value at tend outside the window, or a band that does not hold over
# the last share of the transient, reads the whole transient
proc bg::settle {table t0 tend window} {
    variable band
    variable hold
    set rows {}
    foreach row $table { if {[lindex $row 0] >= $t0 - 1e-15} { lappend rows $row } }
    if {[llength $rows] < 2} { error "the transient has [llength $rows] points after $t0 s" }
    if {abs([lindex $rows end 0] - $tend) > 1e-9 * max(1.0, abs($tend))} {
        error "the transient ends at [lindex $rows end 0] s, not at $tend s"
    }
    set whole [expr {$tend - $t0}]
    set final [lindex $rows end 1]
    lassign $window lo hi
    if {$final < $lo || $final > $hi} { return $whole }
    set tol [expr {$band * abs($final)}]
    set last -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {abs([lindex $rows $i 1] - $final) > $tol} { set last $i }
    }
    if {$last < 0} { return 0.0 }

    # the crossing of the band's edge between the last point outside and the next
    lassign [lindex $rows $last] ta va
    lassign [lindex $rows [expr {$last + 1}]] tb vb
    set edge [expr {$va > $final ? $final + $tol : $final - $tol}]
    set t [expr {$ta + ($tb - $ta) * ($va - $edge) / ($va - $vb)}]
    if {$tend - $t < $hold * $whole} { return $whole }
    return [expr {$t - $t0}]
}

# the code's pins on dc sources, a high bit at vdd volts, so that alter can
# set another code within one run
proc bg::code_sources {code bits vdd} {
    bg::check_code $code $bits
    set vdd [bg::number $vdd vdd]
    set out {}
    for {set b 0} {$b < $bits} {incr b} {
        lappend out "Vt$b t$b 0 dc [expr {($code >> $b) & 1 ? $vdd : 0}]"
    }
    return $out
}

proc bg::code_alters {code bits vdd} {
    set out {}
    foreach line [bg::code_sources $code $bits $vdd] {
        lassign $line name plus minus dc value
        lappend out "alter [string tolower $name] dc = $value"
    }
    return $out
}
