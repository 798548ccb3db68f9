source [file join $::dt::root benches primitives mim_balance.tcl]

namespace eval mimt {
    variable root    $::dt::root
    variable scratch [file normalize $doric::build]
    variable cases   [file join $root tests cases]
    variable script  [file join $root benches primitives mim_balance.tcl]
    variable kit     [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    variable runs 0
}

# pairs of C1 .. Ck given in fF, to BOT and to each other, in F both ways
proc mimt::pairs {bot couplings} {
    set out [dict create]
    set i 0
    foreach ff $bot {
        incr i
        dict set out C$i BOT [expr {$ff * 1e-15}]
        dict set out BOT C$i [expr {$ff * 1e-15}]
    }
    dict for {key ff} $couplings {
        lassign $key i m
        dict set out C$i C$m [expr {$ff * 1e-15}]
        dict set out C$m C$i [expr {$ff * 1e-15}]
    }
    return $out
}

# figures and their picks, numbers to 1e-6
proc mimt::figures {caps bot couplings} {
    set f [mimb::figures $caps [mimt::pairs $bot $couplings]]
    set out [dict create]
    foreach {key pick} {equal_pct equal_pair sum_pct sum_of coupling_ff coupling_of} {
        if {[dict exists $f $key]} {
            dict set out $key [format %.6f [dict get $f $key]]
            dict set out $pick [dict get $f $pick]
        }
    }
    return $out
}

# the same capacitors numbered backwards
proc mimt::reversed {caps bot couplings} {
    set k [llength $caps]
    set turned [dict create]
    dict for {key ff} $couplings {
        lassign $key i m
        dict set turned [list [expr {$k + 1 - $i}] [expr {$k + 1 - $m}]] $ff
    }
    return [mimt::figures [lreverse $caps] [lreverse $bot] $turned]
}

# ngspice's print lines of a matrix given as pairs, diagonal from the rows
proc mimt::printed {ports pairs} {
    set out "No. of Data Rows : 1\n"
    foreach d $ports {
        set self 0.0
        foreach p $ports {
            if {$p ne $d} { set self [expr {$self - [dict get $pairs $d $p]}] }
        }
        foreach p $ports {
            set v [expr {$p eq $d ? $self : [dict get $pairs $d $p]}]
            append out [format "%s = %.10e\n" [string tolower c_${d}_$p] $v]
        }
    }
    return $out
}

proc mimt::edit {text from to} {
    set n [regsub -line $from $text $to changed]
    if {$n != 1} { error "no line '$from' to change" }
    return $changed
}

proc mimt::spit {name text} {
    set file [file join $mimt::scratch $name]
    file mkdir [file dirname $file]
    bg::spit $file $text
    return $file
}

# header of signoff's runs at tt, cap corner nom, high or low
proc mimt::header {cap} {
    variable kit
    set out "* tt, cap $cap\n"
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        append out ".param $p\n"
    }
    foreach f [list parameters_fet_tt parameters_res_nom parameters_cap_$cap models_global \
                   models_fet models_bjt models_diodes models_resistors models_capacitors] {
        set path [file join $kit $f.spice]
        if {![file exists $path]} { error "the kit has no $path" }
        append out ".include $path\n"
    }
    append out ".temp 27\n"
    return [mimt::spit header_$cap.spice $out]
}

# one deck in its own run folder: pairs of the cell's ports
proc mimt::simulate {header netlist cell ports} {
    variable runs
    set dir [file join $mimt::scratch run[incr runs]]
    file mkdir $dir
    set deck [file join $dir mim_balance.sp]
    bg::spit $deck [mimb::deck $header $netlist $cell $ports]
    return [mimb::matrix [pdrs0::ngspice $deck $bg::init] $ports]
}

proc mimt::near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# exit status and output of the command under the given SIGNOFF_ variables
proc mimt::cli {env args} {
    set saved [array get ::env]
    array unset ::env SIGNOFF_*
    array set ::env $env
    set rc [catch {exec -ignorestderr -- tclsh $mimt::script {*}$args 2>@1} out opts]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$rc} {
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} { error "tclsh could not be run: $out" }
        regsub {\nchild process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}

# couplings of four caps of four units: C1 C3 to C2 is the worst (1.4 fF),
# C3 C4 to C2 next (1.3 fF)
set mimt::four {{1 2} 2.0 {1 3} 3.0 {1 4} 2.2 {2 3} 3.4 {2 4} 2.1 {3 4} 2.5}
# couplings of the hand netlist, fF
set mimt::hand_couplings {{1 3} 11 {2 3} 11.3 {1 2} 4}

# figures

test mim_balance-1.1 {equal_pct takes the worst of six equal pairs in both orders} -body {
    set bot {100 100.2 100.5 100.1}
    set out {}
    foreach f [list [mimt::figures {4 4 4 4} $bot $mimt::four] [mimt::reversed {4 4 4 4} $bot $mimt::four]] {
        lappend out [dict get $f equal_pct] [dict get $f equal_pair]
    }
    set out
} -result {0.498753 {C1 C3} 0.498753 {C2 C4}}

test mim_balance-1.2 {coupling_ff takes the worst of twelve couplings in both orders} -body {
    set bot {100 100.2 100.5 100.1}
    set out {}
    foreach f [list [mimt::figures {4 4 4 4} $bot $mimt::four] [mimt::reversed {4 4 4 4} $bot $mimt::four]] {
        lappend out [dict get $f coupling_ff] [dict get $f coupling_of]
    }
    set out
} -result {1.400000 {C1 C3 to C2} 1.400000 {C2 C4 to C3}}

test mim_balance-1.3 {sum_pct takes the worse of two triples in both orders} -body {
    set flat {{1 2} 1 {1 3} 1 {1 4} 1 {2 3} 1 {2 4} 1 {3 4} 1}
    set bot {100 101 202 200.5}
    set out {}
    foreach f [list [mimt::figures {1 1 2 2} $bot $flat] [mimt::reversed {1 1 2 2} $bot $flat]] {
        lappend out [dict get $f sum_pct] [dict get $f sum_of]
    }
    set out
} -result {0.497512 {C3 C1+C2} 0.497512 {C2 C3+C4}}

test mim_balance-1.4 {caps with no two equal counts fail} -body {
    list [catch {mimt::figures {1 2 4} {100 200 400} {{1 2} 1 {1 3} 1 {2 3} 1}} msg] $msg
} -result {1 {no two capacitors of {1 2 4} have equal unit counts; nothing to balance}}

test mim_balance-1.5 {equal_pct by hand, just under and just past 0.5 %} -body {
    set under [dict get [mimt::figures {1 1} {100 100.5} {{1 2} 1}] equal_pct]
    set past [dict get [mimt::figures {1 1} {100.503 100} {{1 2} 1}] equal_pct]
    list $under $past [mimt::near $under [expr {200 * 0.5 / 200.5}] 1e-6] [mimt::near $past [expr {200 * 0.503 / 200.503}] 1e-6]
} -result {0.498753 0.501738 1 1}

test mim_balance-1.6 {sum_pct by hand, just under and just past 0.5 %} -body {
    set c {{1 2} 1 {1 3} 1 {2 3} 1}
    list [dict get [mimt::figures {1 1 2} {100 100 200.99} $c] sum_pct] \
         [dict get [mimt::figures {1 1 2} {100 100 199} $c] sum_pct] \
         [dict get [mimt::figures {1 1 2} {100 100 201.01} $c] sum_pct]
} -result {0.495000 0.500000 0.505000}

test mim_balance-1.7 {coupling_ff by hand, just under and just past 0.5 fF} -body {
    list [dict get [mimt::figures {1 1 2} {100 100 200} {{1 2} 1 {1 3} 10 {2 3} 10.499}] coupling_ff] \
         [dict get [mimt::figures {1 1 2} {100 100 200} {{1 2} 1 {1 3} 10.501 {2 3} 10}] coupling_ff]
} -result {0.499000 0.501000}

test mim_balance-1.8 {the hand netlist's figures by hand} -body {
    set f [mimb::figures {1 1 2} [mimt::pairs {300 301 602} $mimt::hand_couplings]]
    list [mimt::near [dict get $f equal_pct] [expr {200.0 / 601}] 1e-6] \
         [mimt::near [dict get $f sum_pct] [expr {100.0 / 601}] 1e-6] \
         [mimt::near [dict get $f coupling_ff] 0.3 1e-6] \
         [mimt::figures {1 1 2} {300 301 602} $mimt::hand_couplings]
} -result {1 1 1 {equal_pct 0.332779 equal_pair {C1 C2} sum_pct 0.166389 sum_of {C3 C1+C2} coupling_ff 0.300000 coupling_of {C1 C2 to C3}}}

# the printed matrix

set mimt::ports {C1 C2 BOT}
set mimt::good [mimt::printed $mimt::ports [mimt::pairs {300 301} {{1 2} 4}]]

test mim_balance-2.1 {the matrix reads back its couplings} -body {
    set m [mimb::matrix $mimt::good $mimt::ports]
    lmap {d p} {C1 BOT C2 BOT C1 C2 BOT C2} { format %.4f [expr {[dict get $m $d $p] * 1e15}] }
} -result {300.0000 301.0000 4.0000 301.0000}

test mim_balance-2.2 {a missing line fails} -body {
    list [catch {mimb::matrix [mimt::edit $mimt::good {^c_c2_c1 = .*$} ""] $mimt::ports} msg] $msg
} -result {1 {0 lines 'c_c2_c1 = number' in the ngspice output, not 1}}

test mim_balance-2.3 {a garbled number fails} -body {
    list [catch {mimb::matrix [mimt::edit $mimt::good {^c_c1_bot = .*$} "c_c1_bot = 3.0e-1x3"] $mimt::ports} msg] $msg \
         [catch {mimb::matrix [mimt::edit $mimt::good {^c_c1_bot = .*$} "c_c1_bot = nan"] $mimt::ports} msg] $msg
} -result {1 {the line 'c_c1_bot =' '3.0e-1x3' is not a number} 1 {the line 'c_c1_bot =' 'nan' is not a number}}

# largest entry 601 fF: reciprocity within 6.01e-19 F
test mim_balance-2.4 {a matrix not reciprocal within 1e-6 of its largest entry fails, one just inside passes} -body {
    set inside [mimt::edit $mimt::good {^c_c2_c1 = .*$} "c_c2_c1 = 4.0005000000e-15"]
    set past [mimt::edit $mimt::good {^c_c2_c1 = .*$} "c_c2_c1 = 4.0007000000e-15"]
    list [catch {mimb::matrix $inside $mimt::ports}] [catch {mimb::matrix $past $mimt::ports} msg] $msg
} -result {0 1 {the matrix is not reciprocal: C1 to C2 reads 4e-15 F, C2 to C1 4.0007e-15 F}}

test mim_balance-2.5 {a negative coupling fails} -body {
    set text [mimt::printed $mimt::ports [mimt::pairs {300 301} {{1 2} -4}]]
    list [catch {mimb::matrix $text $mimt::ports} msg] $msg
} -result {1 {the coupling of C1 and C2 reads negative (-4e-15 F)}}

test mim_balance-2.6 {an all-zero matrix fails} -body {
    set text [mimt::printed $mimt::ports [mimt::pairs {0 0} {{1 2} 0}]]
    list [catch {mimb::matrix $text $mimt::ports} msg] $msg
} -result {1 {the capacitance matrix is all zero}}

# ports and units

set mimt::units [bg::slurp [file join $mimt::cases mim_units.sp]]

test mim_balance-3.1 {the ports of a subcircuit, upper case} -body {
    list [mimb::ports $mimt::units mim_case] [mimb::ports [string tolower $mimt::units] mim_after]
} -result {{C1 C2 C3 BOT} {C1 C2 BOT}}

test mim_balance-3.2 {units are counted per top-plate net within the cell alone, dummies not counted} -body {
    lmap cell {mim_before mim_case mim_after} { lsort -stride 2 [mimb::units $mimt::units $cell] }
} -result {{C1 1} {C1 2 C2 2 C3 4} {C1 1 C2 1}}

test mim_balance-3.3 {a unit with its bottom plate not on BOT fails} -body {
    list [catch {mimb::units [mimt::edit $mimt::units {^X7 C1 BOT } "X7 C1 C2 "] mim_case} msg] $msg
} -result {1 {unit X7 has its bottom plate on C2, not BOT}}

test mim_balance-3.5 {a unit with both plates on one net other than BOT fails} -body {
    list [catch {mimb::units [mimt::edit $mimt::units {^X7 C1 BOT } "X7 C1 C1 "] mim_case} msg] $msg
} -result {1 {unit X7 has its bottom plate on C1, not BOT}}

test mim_balance-3.4 {a missing .subckt and a .subckt with no .ends fail} -body {
    set open [string range $mimt::units 0 [string last "\n.ends" $mimt::units]]
    list [catch {mimb::ports $mimt::units mim_none} msg] $msg \
         [catch {mimb::units $mimt::units mim_none} msg] $msg \
         [catch {mimb::units $open mim_after} msg] $msg
} -result {1 {the netlist holds no .subckt mim_none} 1 {the netlist holds no .subckt mim_none ... .ends} 1 {the netlist holds no .subckt mim_after ... .ends}}

# the deck on plain capacitors against the hand values

test mim_balance-4.1 {the deck reads the hand netlist's capacitors within 1e-6 and its figures by hand} -body {
    set header [mimt::spit header_none.spice "* no models\n.temp 27\n"]
    set pairs [mimt::simulate $header [file join $mimt::cases mim_hand.sp] mim_hand {C1 C2 C3 BOT}]
    set out {}
    foreach {d p hand} {C1 BOT 300 C2 BOT 301 C3 BOT 602 C1 C3 11 C2 C3 11.3 C1 C2 4} {
        set ff [expr {[dict get $pairs $d $p] * 1e15}]
        puts [format "hand netlist %s to %s: %.6f fF, hand %g fF" $d $p $ff $hand]
        if {![mimt::near $ff $hand 1e-6]} { lappend out "$d to $p reads $ff fF, not $hand" }
    }
    set f [mimb::figures {1 1 2} $pairs]
    puts [format "hand netlist: equal_pct %.6f, sum_pct %.6f, coupling_ff %.6f" \
              [dict get $f equal_pct] [dict get $f sum_pct] [dict get $f coupling_ff]]
    foreach {key hand} [list equal_pct [expr {200.0 / 601}] sum_pct [expr {100.0 / 601}] coupling_ff 0.3] {
        if {![mimt::near [dict get $f $key] $hand 1e-6]} { lappend out "$key reads [dict get $f $key], not $hand" }
    }
    set out
} -result {}

# the unit against the kit

proc mimt::unit {cap} {
    set header [mimt::header $cap]
    set pairs [mimt::simulate $header [file join $mimt::cases mim_unit.sp] mim_unit {C1 BOT}]
    set sim [expr {[dict get $pairs C1 BOT] * 1e15}]
    set hand [mimb::unit_ff $header 5 6.03]
    puts [format "unit of w 5, l 6.03 at cap %s: simulated %.6f fF, unit_ff %.6f fF (%+.2e)" \
              $cap $sim $hand [expr {$sim / $hand - 1}]]
    return [list [mimt::near $sim $hand 1e-4] [format %.3f $hand]]
}

test mim_balance-5.1 {unit_ff agrees with the simulated unit within 0.01 % at tt} -body {
    mimt::unit nom
} -result {1 63.654}

test mim_balance-5.2 {unit_ff follows the high cap corner} -body {
    mimt::unit high
} -result {1 73.395}

test mim_balance-5.3 {unit_ff follows the low cap corner} -body {
    mimt::unit low
} -result {1 54.752}

# ca of 2e-15, 2.23e-15 and 1.78e-15 F/um2 and dw of 0.15, 0.245 and 0.055 um at nom, high and low
test mim_balance-5.4 {unit_ff against the kit's numbers by hand within 0.01 %} -body {
    lmap {cap hand} {nom 63.654 high 73.394596 low 54.752222} {
        set v [mimb::unit_ff [mimt::header $cap] 5 6.03]
        expr {[mimt::near $v $hand 1e-4] ? 1 : "$cap reads $v, not $hand"}
    }
} -result {1 1 1}

# unit_ff on broken inputs

proc mimt::nom_header {} { return [bg::slurp [mimt::header nom]] }

proc mimt::unit_of {name header} {
    list [catch {mimb::unit_ff [mimt::spit $name $header] 5 6.03} msg] $msg
}

proc mimt::cap_file {dir text} {
    mimt::spit [file join $dir parameters_cap_nom.spice] $text
}

test mim_balance-6.1 {a header with no corner_factor fails} -body {
    mimt::unit_of no_factor.spice [mimt::edit [mimt::nom_header] {^\.param corner_factor=1$} ""]
} -result {1 {the header sets no corner_factor}}

test mim_balance-6.2 {a garbled corner_factor fails} -body {
    mimt::unit_of garbled_factor.spice [mimt::edit [mimt::nom_header] {^\.param corner_factor=1$} ".param corner_factor=one"]
} -result {1 {the header's corner_factor is 'one', not a number}}

test mim_balance-6.7 {a header that does not set the mismatch and process switches to 0 fails} -body {
    list [mimt::unit_of mm_on.spice [mimt::edit [mimt::nom_header] {^\.param MC_MM_SWITCH=0$} ".param MC_MM_SWITCH=1"]] \
         [mimt::unit_of pr_gone.spice [mimt::edit [mimt::nom_header] {^\.param MC_PR_SWITCH=0$} ""]]
} -result {{1 {the header does not set MC_MM_SWITCH=0, and the hand figure leaves out its terms}} {1 {the header does not set MC_PR_SWITCH=0, and the hand figure leaves out its terms}}}

test mim_balance-6.3 {a header with no cap parameter file or with two fails} -body {
    set text [mimt::nom_header]
    set line [lindex [regexp -inline -line {^\.include \S*parameters_cap_nom\.spice$} $text] 0]
    list [mimt::unit_of no_cap.spice [mimt::edit $text {^\.include \S*parameters_cap_nom\.spice$} ""]] \
         [mimt::unit_of two_caps.spice [mimt::edit $text {^\.include \S*parameters_cap_nom\.spice$} "$line\n[string map {_nom _high} $line]"]]
} -result {{1 {the header includes 0 cap parameter files, not 1}} {1 {the header includes 2 cap parameter files, not 1}}}

test mim_balance-6.4 {a header whose cap parameter file is not there fails} -body {
    mimt::unit_of lost_cap.spice [mimt::edit [mimt::nom_header] {^\.include \S*parameters_cap_nom\.spice$} \
        ".include [file join $mimt::scratch lost parameters_cap_nom.spice]"]
} -match glob -result {1 {couldn't open *parameters_cap_nom.spice*}}

proc mimt::with_cap {dir text} {
    set file [mimt::cap_file $dir $text]
    mimt::unit_of $dir.spice [mimt::edit [mimt::nom_header] {^\.include \S*parameters_cap_nom\.spice$} ".include $file"]
}

test mim_balance-6.5 {a cap parameter file with no sw_cap_mim_ca fails} -body {
    mimt::with_cap lacking ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n"
} -match glob -result {1 {*parameters_cap_nom.spice has no sw_cap_mim_ca of the form {A+corner_factor*B}}}

test mim_balance-6.6 {a garbled sw_cap_mim_ca or sw_cap_mim_dw fails} -body {
    list [mimt::with_cap garbled_ca ".param sw_cap_mim_ca = {2e-1x5+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n"] \
         [mimt::with_cap garbled_dw ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*zero}\n"]
} -result {{1 {sw_cap_mim_ca holds '2e-1x5', not a number}} {1 {sw_cap_mim_dw holds 'zero', not a number}}}

# the command

test mim_balance-7.1 {the command with no cell fails} -body {
    mimt::cli {}
} -result {1 {mim_balance: usage: mim_balance.tcl CELL}}

test mim_balance-7.2 {the command on a cell that is not a mim_array fails} -body {
    mimt::cli [list SIGNOFF_DIR $mimt::scratch SIGNOFF_HEADER [mimt::header nom] \
                   SIGNOFF_NETLIST [file join $mimt::cases mim_min.sp]] pnp_w3p40_n8
} -result {1 {mim_balance: pnp_w3p40_n8 is a pnp_array, not a mim_array}}

test mim_balance-7.3 {the command with SIGNOFF_NETLIST unset fails} -body {
    mimt::cli [list SIGNOFF_DIR $mimt::scratch SIGNOFF_HEADER [mimt::header nom]] mim_min
} -result {1 {mim_balance: SIGNOFF_NETLIST is not set (signoff run sets it)}}

# mim_min: 2e-15 F/um2 over 2.15 x 3.48 um is 14.964 fF a unit
test mim_balance-7.4 {the command on mim_min by hand prints its figures} -body {
    set dir [file join $mimt::scratch run_cli]
    file mkdir $dir
    lassign [mimt::cli [list SIGNOFF_DIR $dir SIGNOFF_HEADER [mimt::header nom] \
                            SIGNOFF_NETLIST [file join $mimt::cases mim_min.sp]] mim_min] rc out
    puts $out
    set got [list $rc]
    foreach {name hand} {unit_hand_ff 14.964 c1_ff 14.964 c2_ff 14.964 c1_wiring_ff 0 c2_wiring_ff 0 c1_c2_ff 0 equal_pct 0} {
        set v [bg::figure $out $name]
        lappend got [expr {abs($v - $hand) <= 1e-4 ? 1 : "$name = $v"}]
    }
    lappend got [regexp -line {^\* equal: C1 C2$} $out] [regexp -line {^(sum_pct|coupling_ff) } $out]
} -result {0 1 1 1 1 1 1 1 1 0}

test mim_balance-7.5 {the command on a netlist whose counts are not the sweep's fails} -body {
    set text [mimt::edit [bg::slurp [file join $mimt::cases mim_min.sp]] {^X1 BOT BOT } "X1 C2 BOT "]
    set dir [file join $mimt::scratch run_cli_miscount]
    file mkdir $dir
    mimt::cli [list SIGNOFF_DIR $dir SIGNOFF_HEADER [mimt::header nom] \
                   SIGNOFF_NETLIST [mimt::spit mim_min_miscount.sp $text]] mim_min
} -result {1 {mim_balance: C2 has 2 units in the netlist; the sweep gives 1}}

test mim_balance-7.6 {the command on a netlist with a unit on a net that is no port fails} -body {
    set text [mimt::edit [bg::slurp [file join $mimt::cases mim_min.sp]] {^X1 BOT BOT } "X1 CX BOT "]
    set dir [file join $mimt::scratch run_cli_stray]
    file mkdir $dir
    mimt::cli [list SIGNOFF_DIR $dir SIGNOFF_HEADER [mimt::header nom] \
                   SIGNOFF_NETLIST [mimt::spit mim_min_stray.sp $text]] mim_min
} -result {1 {mim_balance: 1 unit(s) have their top plate on CX, no port of mim_min}}

cleanupTests
