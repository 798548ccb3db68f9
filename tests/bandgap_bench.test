source [file join $::dt::root benches bandgap bench.tcl]
source [file join $::dt::root tests bandgap_lib.tcl]

# box
# max 0.645, min 0.635, mean 0.640 over 125 C: 0.010 / (0.640 x 125) = 125 ppm/C
test bandgap_bench-1.1 {the box is (max - min) / (mean x span) x 1e6 at one point} -body {
    format %.9f [bg::box {{-40 0.640} {22.5 0.645} {85 0.635}}]
} -result 125.000000000

test bandgap_bench-1.2 {the box picks its max and min in every order of unequal values} -body {
    lmap order {{0.640 0.645 0.635} {0.645 0.635 0.640} {0.635 0.640 0.645} {0.645 0.640 0.635} {0.635 0.645 0.640}} {
        format %.9f [bg::box [lmap t {-40 22.5 85} v $order {list $t $v}]]
    }
} -result {125.000000000 125.000000000 125.000000000 125.000000000 125.000000000}

test bandgap_bench-1.3 {the box takes its span from the sweep, in either order of the sweep} -body {
    set table [bgt::straight]
    list [format %.6f [bg::box $table]] [format %.6f [bg::box [lreverse $table]]] \
         [format %.6f [expr {2.5e-3 / (0.64 - 2.0e-5 * (22.5 - 27)) / 125 * 1e6}]]
} -result {31.245606 31.245606 31.245606}

test bandgap_bench-1.4 {a box of one point or a non-positive mean fails} -body {
    list [catch {bg::box {{27 0.64}}} msg] $msg [catch {bg::box {{-40 -0.1} {85 0.05}}} msg] $msg
} -result {1 {a box needs two points or more, not 1} 1 {the mean of VREF, -0.025 V, is not positive}}

# the sweep against its ops

test bandgap_bench-2.1 {the sweep at 27 C is the line between its points at 25 and 30 C} -body {
    set table {{25 0.63576337298} {30 0.63559388937}}
    list [format %.11f [bg::at $table 27]] [format %.11f [expr {0.63576337298 + (0.63559388937 - 0.63576337298) * 2 / 5.0}]] \
         [bg::at $table 25] [catch {bg::at $table 31} msg] $msg
} -result {0.63569557954 0.63569557954 0.63576337298 1 {the sweep has no points around 31}}

test bandgap_bench-2.2 {a sweep on its ops passes} -body {
    dict map {t d} [bg::judge_off [bg::departures [bgt::straight] [bgt::straight_ops]]] { expr {abs($d) < 1e-15} }
} -result {-40 1 27 1 85 1}

# 10.5 uV off fails and 9.5 uV passes, either sign, at each temperature
test bandgap_bench-2.3 {an op 10 uV and a little off fails, one just under passes, at each of -40, 27 and 85 C} -body {
    set out {}
    foreach t {-40 27 85} {
        foreach off {10.5e-6 -10.5e-6 9.5e-6 -9.5e-6} {
            set ops [bgt::straight_ops]
            dict set ops $t [expr {[dict get $ops $t] + $off}]
            lappend out [catch {bg::judge_off [bg::departures [bgt::straight] $ops]}]
        }
    }
    set out
} -result {1 1 0 0 1 1 0 0 1 1 0 0}

test bandgap_bench-2.4 {the failure names the temperature and the departure} -body {
    set ops [bgt::straight_ops]
    dict set ops 27 [expr {[dict get $ops 27] - 10.5e-6}]
    list [catch {bg::judge_off [bg::departures [bgt::straight] $ops]} msg] $msg
} -result {1 {the sweep departs from its ops by more than 10 uV at VREF: 10.50 uV at 27}}

# finding 15: an ideal-amplifier core swept read Delta V_EB 21.60 mV at 85 C
# where its op read 65.09 mV; the same 43 mV on one point of VREF
test bandgap_bench-2.5 {a planted off-solution point at 85, 25 or -40 C fails the check} -body {
    lmap k {25 13 0} {
        set table [bgt::straight]
        lset table $k 1 [expr {[lindex $table $k 1] - 43.49e-3}]
        list [catch {bg::judge_off [bg::departures $table [bgt::straight_ops]]} msg] [string match "*departs*" $msg]
    }
} -result {{1 1} {1 1} {1 1}}

# sweep grid

test bandgap_bench-3.1 {the tc sweep's 26 points pass the grid; a missing or moved point fails} -body {
    set table [bgt::straight]
    set moved $table
    lset moved 5 0 -14.5
    list [bg::grid $table -40 85 5] [catch {bg::grid [lreplace $table 7 7] -40 85 5} msg] $msg \
         [catch {bg::grid $moved -40 85 5} msg] $msg
} -result {26 1 {the sweep has 25 points, not the 26 from -40 to 85 by 5} 1 {point 5 of the sweep lies at -14.5, not -15}}

# line

test bandgap_bench-4.1 {the largest |VREF - VREF(1.8)| is found wherever it lies, in either order of the sweep} -body {
    set out {}
    foreach {k dv} {0 -0.5e-3 15 0.6e-3 29 -0.7e-3} {
        set table [bgt::sweep [bgt::supplies] {expr {0.635 + 0.1e-3 * ($x - 1.8)}}]
        lset table $k 1 [expr {0.635 + $dv}]
        lappend out [format %.4f [expr {1e3 * [bg::largest_departure $table 1.8]}]] \
                    [format %.4f [expr {1e3 * [bg::largest_departure [lreverse $table] 1.8]}]]
    }
    set out
} -result {0.5000 0.5000 0.6000 0.6000 0.7000 0.7000}

test bandgap_bench-4.2 {VREF(1.8) is the sweep's own point: a sweep without one fails, as does one with two} -body {
    set table [bgt::sweep [bgt::supplies] {expr {0.635 + 0.1e-3 * ($x - 1.8)}}]
    set shifted $table
    lset shifted end 0 1.8001
    list [catch {bg::largest_departure [lrange $table 0 end-1] 1.8} msg] $msg \
         [catch {bg::largest_departure $shifted 1.8} msg] $msg \
         [catch {bg::largest_departure [linsert $table 0 [lindex $table end]] 1.8} msg] $msg
} -result {1 {the sweep has 0 points at 1.8, not 1} 1 {the sweep has 0 points at 1.8, not 1} 1 {the sweep has 2 points at 1.8, not 1}}

# divider

# 1000 x (0.5103 - 1.0200 / 2) = +0.3 mV: the half above V_CTAT/2 is positive
test bandgap_bench-5.1 {divider_err_mv is 1000 (V(VCTAT_HALF) - V(VCTAT)/2) at one point, with its sign} -body {
    list [format %.6f [bg::divider_err_mv 1.0200 0.5103]] [format %.6f [bg::divider_err_mv 1.0200 0.5097]]
} -result {0.300000 -0.300000}

# reading ngspice's output

test bandgap_bench-6.1 {one figure line reads; none, two, a garbled number, nan and an empty value fail} -body {
    list [bg::figure "x\nop_vref = 6.3569317155e-01\nop_vref_27 = 1" op_vref] \
         [catch {bg::figure "op_vref_27 = 1" op_vref}] \
         [catch {bg::figure "op_vref = 0.63\nop_vref = 0.64" op_vref}] \
         [catch {bg::figure "op_vref = 6.35e-0x" op_vref}] \
         [catch {bg::figure "op_vref = nan" op_vref}] \
         [catch {bg::figure "op_vref = " op_vref}]
} -result {0.63569317155 1 1 1 1 1}

set ::bgt::print "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 3\nIndex   temp-sweep      v(vref)         \n[string repeat - 80]\n0\t-4.000000000e+01\t6.3844063513e-01\t\n1\t2.250000000e+01\t6.3595219479e-01\t\n2\t8.500000000e+01\t6.3494926540e-01\t\n@d.x\[id\] = 1e-15\n"

test bandgap_bench-6.2 {a table of ngspice's print reads as its rows} -body {
    bg::table $::bgt::print temp-sweep v(vref)
} -result {{-40.0 0.63844063513} {22.5 0.63595219479} {85.0 0.6349492654}}

test bandgap_bench-6.3 {a missing, doubled, empty, gapped or garbled table fails} -body {
    set t $::bgt::print
    list [catch {bg::table "no table here" temp-sweep v(vref)} msg] $msg \
         [catch {bg::table "$t$t" temp-sweep v(vref)} msg] $msg \
         [catch {bg::table "Index   temp-sweep      v(vref)\n\n" temp-sweep v(vref)} msg] $msg \
         [catch {bg::table [string map [list "\n1\t" "\n3\t"] $t] temp-sweep v(vref)} msg] $msg \
         [catch {bg::table [string map {6.3595219479e-01 6.35952x9479e-01} $t] temp-sweep v(vref)} msg] $msg \
         [catch {bg::table [string map [list "\t6.3595219479e-01\t" ""] $t] temp-sweep v(vref)} msg] $msg \
         [catch {bg::table $t v-sweep v(vref)} msg] $msg
} -result {1 {0 tables of v(vref) against temp-sweep in the ngspice output, not 1} 1 {2 tables of v(vref) against temp-sweep in the ngspice output, not 1} 1 {the table of v(vref) against temp-sweep has no row} 1 {row 3 of the v(vref) table follows row 0} 1 {v(vref) in row 1 '6.35952x9479e-01' is not a number} 1 {garbled row in the table of v(vref): 1	2.250000000e+01} 1 {0 tables of v(vref) against v-sweep in the ngspice output, not 1}}

# finding 15: stepping that failed, and any transient op, void a run. the
# loop's solves go through gmin stepping at most points (doc/bandgap.md), so a
# true gmin stepping that completes after a failed dynamic one is taken
test bandgap_bench-6.4 {a completed true gmin stepping is taken; a failed one, source stepping and a transient op void the run} -body {
    list [pdrs0::first_error "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"] \
         [pdrs0::first_error "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"] \
         [pdrs0::first_error "Note: Starting source stepping\nNote: Source stepping completed\n"] \
         [pdrs0::first_error "Note: Transient op started\nNote: Transient op finished successfully\n"] \
         [pdrs0::first_error "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nop_vref = 6.3569317155e-01\n"]
} -result {{} {Warning: True gmin stepping failed} {Note: Starting source stepping} {Note: Transient op started} {}}

test bandgap_bench-6.5 {a dynamic gmin stepping that completes is taken} -body {
    pdrs0::first_error "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test bandgap_bench-6.6 {the analysis temperatures read from the log} -body {
    bg::temps "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
} -result {-40.0 85.0}

# junction current

test bandgap_bench-7.1 {a junction current just over 1 nA fails and one just under passes} -body {
    list [catch {bg::junction [bgt::probe_text -1.01e-9] {xdut.xa xdut.xb}} msg] $msg \
         [bg::junction [bgt::probe_text 0.99e-9] {xdut.xa xdut.xb}]
} -result {1 {the largest junction current, 1.01e-9 A, is above 1e-9 A} 9.9e-10}

# the instance and its code

test bandgap_bench-8.1 {the default code ties each high bit to the bench's vdd and each low bit to 0} -body {
    list [bg::code_lines 7 4] [bg::code_lines 8 4] [catch {bg::code_lines 16 4} msg] $msg [catch {bg::code_lines 7.0 4}]
} -result {{{Vt0 t0 vdd 0} {Vt1 t1 vdd 0} {Vt2 t2 vdd 0} {Vt3 t3 0 0}} {{Vt0 t0 0 0} {Vt1 t1 0 0} {Vt2 t2 0 0} {Vt3 t3 vdd 0}} 1 {the trim code '16' is not a whole number from 0 to 15} 1}

test bandgap_bench-8.2 {the instance takes the netlist's port order; ports that are not the cell's fail} -body {
    set top [bg::top [bg::cell_ports ".subckt bandgap VDD VSS VREF T0 T1 T2 T3\n.ends"] 1.8 7]
    set turned [bg::top [bg::cell_ports ".SUBCKT bandgap T3 T2 T1 T0 VREF VSS VDD\n.ENDS"] 1.8 7]
    list [lindex [split $top \n] end] [lindex [split $turned \n] end] [lindex [split $top \n] 0] \
         [catch {bg::cell_ports ".subckt bandgap VDD VSS VREF T0 T1 T2\n.ends"} msg] $msg \
         [catch {bg::cell_ports ".subckt bgr_core VDD VSS\n.ends"} msg] $msg
} -result {{Xdut vdd 0 vref t0 t1 t2 t3 bandgap} {Xdut t3 t2 t1 t0 vref 0 vdd bandgap} {Vdd vdd 0 1.8} 1 {.subckt bandgap has ports {VDD VSS VREF T0 T1 T2}, not {VDD VSS VREF T0 T1 T2 T3}} 1 {the netlist holds 0 definitions of .subckt bandgap, not 1}}

test bandgap_bench-8.3 {R3's count comes from sizes.tcl: r3_units and two rows of r3_dummies} -body {
    set sizes [bg::sizes]
    list [expr {[bg::expected_units $sizes] == [dict get $sizes r3_units] + 2 * [dict get $sizes r3_dummies]}] \
         [bg::expected_units {r3_units 128 r3_dummies 2}] \
         [catch {bg::expected_units {r3_units 128}} msg] $msg
} -result {1 132 1 {sizes.tcl gives no r3_dummies}}

test bandgap_bench-8.4 {the schematic's units are found under xdut, nested in xcore, and counted} -body {
    set cells [bgt::slurp [bgt::netlist]]
    set sizes [bg::sizes]
    set top [bg::top [bg::cell_ports $cells] 1.8 [dict get $sizes trim_default]]
    set units [bg::units $cells $top $sizes]
    list [expr {[llength $units] == [bg::expected_units $sizes]}] [lsort -unique [lmap u $units {lindex [split $u .] 1}]]
} -result {1 xcore}

# the benches' commands, short of a simulation

test bandgap_bench-9.1 {each bench fails when any SIGNOFF_* variable is missing, and names it} -body {
    set out {}
    foreach name {op tc line} {
        foreach v $bgt::vars {
            set settings [bgt::settings 27 1.8]
            dict unset settings $v
            lassign [bgt::bench $name $settings] rc msg
            if {!$rc || ![string match "$name: $v is not set*" $msg]} { lappend out "$name without $v: $rc $msg" }
        }
    }
    set out
} -result {}

test bandgap_bench-9.2 {each bench fails on a missing or an empty netlist} -body {
    set empty [file join $bgt::scratch empty.spice]
    bgt::spit $empty ""
    set out {}
    foreach name {op tc line} {
        set settings [bgt::settings 27 1.8]
        lappend out [bgt::bench $name [dict replace $settings SIGNOFF_NETLIST [file join $bgt::scratch no_such.spice]]]
        lappend out [bgt::bench $name [dict replace $settings SIGNOFF_NETLIST $empty]]
    }
    lmap r $out { lrange $r 0 1 }
} -match glob -result {{1 {op: SIGNOFF_NETLIST names no readable file: *no_such.spice}} {1 {op: the netlist holds 0 definitions of .subckt bandgap, not 1}} {1 {tc: SIGNOFF_NETLIST names no readable file: *no_such.spice}} {1 {tc: the netlist holds 0 definitions of .subckt bandgap, not 1}} {1 {line: SIGNOFF_NETLIST names no readable file: *no_such.spice}} {1 {line: the netlist holds 0 definitions of .subckt bandgap, not 1}}}

test bandgap_bench-9.3 {a netlist with one R3 unit fewer than sizes.tcl counts fails each bench} -body {
    set n [regsub -line {^Xr3_dummy_top1 .*$} [bgt::slurp [bgt::netlist]] "" short]
    if {$n != 1} { error "no unit to remove" }
    set file [file join $bgt::scratch short.spice]
    bgt::spit $file $short
    set want [bg::expected_units [bg::sizes]]
    lmap name {op tc line} {
        set r [bgt::bench $name [dict replace [bgt::settings 27 1.8] SIGNOFF_NETLIST $file]]
        expr {[lindex $r 0] == 1 && [lindex $r 1] eq "$name: found [expr {$want - 1}] units of res_generic_pd, expected $want"}
    }
} -result {1 1 1}

test bandgap_bench-9.4 {no ngspice on the PATH fails the bench} -body {
    set settings [bgt::settings 27 1.8]
    lrange [bgt::bench op $settings [dict create PATH [file join $bgt::scratch no_tools]:/usr/bin:/bin]] 0 1
} -match glob -result {1 {op: ngspice could not be run as 'ngspice'*}}

test bandgap_bench-9.5 {an empty, a cut or a garbled ngspice output fails the op bench, as does ngspice's exit 1} -body {
    set c $bgt::cases
    list [bgt::faked op [file join $c empty.out]] [bgt::faked op [file join $c op_cut.out]] \
         [bgt::faked op [file join $c op_garbled.out]] [lindex [bgt::faked op [file join $c op_cut.out] 1] 0]
} -result {{1 {op: the op ran at {} C, not at SIGNOFF_TEMP = 27.0 C}} {1 {op: 0 lines 'op_vctat = number' in the ngspice output, not 1}} {1 {op: the line 'op_vref =' '6.3569317155e-0x' is not a number}} 1}

test bandgap_bench-9.6 {a garbled row of the tc sweep fails the tc bench} -body {
    bgt::faked tc [file join $bgt::cases tc_garbled_row.out]
} -result {1 {tc: v(vref) in row 13 '6.3662713510ex01' is not a number}}

test bandgap_bench-9.7 {a line sweep that stops short of 1.8 V fails the line bench} -body {
    bgt::faked line [file join $bgt::cases line_no_ref.out]
} -result {1 {line: the sweep has 30 points, not the 31 from 1.5 to 1.8 by 0.01}}

# the benches at tt against a second route. each needs a clean log; the
# figures of a run that failed on its log are printed all the same, and
# the routes below are compared on them so that a wrong formula shows
# apart from a failed solve

test bandgap_bench-10.1 {the op bench at tt, 27 C, 1.8 V runs clean and prints every figure} -body {
    lassign [bgt::bench op [bgt::settings 27 1.8]] rc out ::bgt::op_dir
    set ::bgt::op_figures [bgt::figures $out]
    puts "op bench at tt, 27 C, 1.8 V (exit $rc):\n$out"
    list $rc [lsort [dict keys $::bgt::op_figures]]
} -result {0 {divider_err_mv idd_ua junction_max_a vctat_half_v vctat_v vref_v}}

# a deck of this file: the code pins tied in the instance, a supply named
# apart, the current read as it leaves the source
test bandgap_bench-10.2 {vref_v, idd_ua and divider_err_mv equal a deck of this file's own at one point} -body {
    set settings [bgt::settings 27 1.8]
    set cells [bgt::slurp [bgt::netlist]]
    set code [dict get [bg::sizes] trim_default]
    set pins [lmap b {0 1 2 3} {expr {($code >> $b) & 1 ? "supply" : "0"}}]
    set top "Vsupply supply 0 1.8\nXdut supply 0 vref [join $pins { }] bandgap"
    set units [pdrs0::units "$cells\n$top" xdut]
    set dir [dict get $settings SIGNOFF_DIR]
    set deck [file join $dir own.sp]
    bgt::spit $deck "own deck of the bandgap op at tt, 27 C, 1.8 V\n.include [dict get $settings SIGNOFF_HEADER]\n.include [bgt::netlist]\n$top\n[bg::nodeset 1.8]\n.options reltol=1e-6 vntol=1e-9 abstol=1e-15\n.control\n[pdrs0::lines $units]\nop\nprint v(vref) i(vsupply) v(xdut.vctat) v(xdut.vctat_half)\n.endc\n.end\n"
    set out [pdrs0::ngspice $deck $bg::init]
    set vref [bg::figure $out v(vref)]
    set idd [expr {-1e6 * [bg::figure $out i(vsupply)]}]
    set err [expr {1000 * ([bg::figure $out v(xdut.vctat_half)] - [bg::figure $out v(xdut.vctat)] / 2)}]
    set f $::bgt::op_figures
    puts [format "own deck: vref %.10f V, idd %.6f uA, divider error %.6f mV; the bench less these: %.3g V, %.3g uA, %.3g mV" \
              $vref $idd $err [expr {[dict get $f vref_v] - $vref}] [expr {[dict get $f idd_ua] - $idd}] [expr {[dict get $f divider_err_mv] - $err}]]
    # the divider's error must stand above the bound for its sign and factor to show
    list [expr {abs([dict get $f vref_v] - $vref) < 1e-7}] [expr {abs([dict get $f idd_ua] - $idd) < 1e-4}] \
         [expr {abs([dict get $f divider_err_mv] - $err) < 1e-4}] [expr {abs($err) > 2e-4}]
} -result {1 1 1 1}

test bandgap_bench-10.3 {divider_err_mv is the formula on the op's own node voltages} -body {
    set f $::bgt::op_figures
    expr {abs([dict get $f divider_err_mv] - 1000 * ([dict get $f vctat_half_v] - [dict get $f vctat_v] / 2)) < 1e-5}
} -result 1

test bandgap_bench-10.4 {the tc bench at tt runs clean} -body {
    lassign [bgt::bench tc [bgt::settings 27 1.8]] rc out ::bgt::tc_dir
    set ::bgt::tc_figures [bgt::figures $out]
    puts "tc bench at tt (exit $rc):\n$out"
    set rc
} -result 0

test bandgap_bench-10.5 {tc_box_ppm equals the box on its sweep, whose highest and lowest points equal two op runs within 10 uV} -body {
    set table [bg::table [bgt::slurp [file join $::bgt::tc_dir tc.out]] temp-sweep v(vref)]
    set ys [lmap row $table {lindex $row 1}]
    set high [lindex $table [lsearch -exact $ys [tcl::mathfunc::max {*}$ys]]]
    set low [lindex $table [lsearch -exact $ys [tcl::mathfunc::min {*}$ys]]]
    set ops {}
    foreach t [list [expr {round([lindex $high 0])}] [expr {round([lindex $low 0])}]] {
        lassign [bgt::bench op [bgt::settings $t 1.8]] rc out
        puts "op bench at tt, $t C (exit $rc): [string map {\n {; }} $out]"
        lappend ops [dict get [bgt::figures $out] vref_v]
    }
    set mean [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
    set hand [expr {([lindex $high 1] - [lindex $low 1]) / ($mean * 125) * 1e6}]
    set apart [expr {([lindex $ops 0] - [lindex $ops 1]) / ($mean * 125) * 1e6}]
    set box [dict get $::bgt::tc_figures tc_box_ppm]
    puts [format "tc_box_ppm %.4f; the formula on the sweep %.4f; on the op runs at %g and %g C %.4f; the sweep less the ops %.3g, %.3g uV" \
              $box $hand [lindex $high 0] [lindex $low 0] $apart [expr {1e6 * ([lindex $high 1] - [lindex $ops 0])}] [expr {1e6 * ([lindex $low 1] - [lindex $ops 1])}]]
    list [expr {abs([lindex $high 1] - [lindex $ops 0]) <= 10e-6}] [expr {abs([lindex $low 1] - [lindex $ops 1]) <= 10e-6}] \
         [expr {abs($box - $hand) < 1e-3}] [expr {abs($box - $apart) < 0.2}]
} -result {1 1 1 1}

# the tc log, its stepping lines taken out, through the fake ngspice
test bandgap_bench-10.6 {the tc bench passes its own log cleaned of stepping, and fails it with the 85 C point planted 43.49 mV off} -body {
    set lines [split [bgt::slurp [file join $::bgt::tc_dir tc.out]] \n]
    set clean [join [lsearch -all -inline -not -regexp $lines {(?i)gmin stepping|source stepping|transient op}] \n]
    set file [file join $bgt::scratch tc_clean.out]
    bgt::spit $file $clean
    set good [bgt::faked tc $file]
    if {![regexp -line {^25\t(\S+)\t(\S+)\t$} $clean row t v] || $t != 85} { error "no 85 C row to plant" }
    set planted [string map [list $row [format "25\t%s\t%.10e\t" $t [expr {$v + 43.49e-3}]]] $clean]
    bgt::spit [file join $bgt::scratch tc_planted.out] $planted
    set bad [bgt::faked tc [file join $bgt::scratch tc_planted.out]]
    list [lindex $good 0] [lindex $bad 0] [string match "*departs from its ops*at 85" [lindex $bad 1]]
} -result {0 1 1}

test bandgap_bench-10.7 {the line bench at tt runs clean} -body {
    lassign [bgt::bench line [bgt::settings 27 1.8]] rc out ::bgt::line_dir
    set ::bgt::line_figures [bgt::figures $out]
    puts "line bench at tt, 27 C (exit $rc):\n$out"
    set rc
} -result 0

test bandgap_bench-10.8 {dvref_mv equals |VREF(1.5) - VREF(1.8)| of two op runs} -body {
    set table [bg::table [bgt::slurp [file join $::bgt::line_dir line.out]] v-sweep v(vref)]
    set ops {}
    foreach v {1.5 1.8} {
        lassign [bgt::bench op [bgt::settings 27 $v]] rc out
        puts "op bench at tt, 27 C, $v V (exit $rc): [string map {\n {; }} $out]"
        lappend ops [dict get [bgt::figures $out] vref_v]
    }
    set hand [expr {1e3 * abs([lindex $ops 0] - [lindex $ops 1])}]
    set dv [dict get $::bgt::line_figures dvref_mv]
    puts [format "dvref_mv %.6f; the op runs %.6f mV" $dv $hand]
    # at tt the largest departure lies at 1.5 V, so the two ops hold it
    set far [lindex [lsort -real -decreasing -index 1 [lmap row $table {list [lindex $row 0] [expr {abs([lindex $row 1] - [lindex $table end 1])}]}]] 0 0]
    list [format %.3f $far] [expr {abs($dv - $hand) < 1e-3}]
} -result {1.500 1}

cleanupTests
