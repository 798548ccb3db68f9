#!/usr/bin/env tclsh
namespace eval r3 {
    variable cell  res_bgr_r3
    variable volts 0.7
    # sw_rdp of rpdiff at each res corner of the kit, ohm/sq
    variable rsh {typ 197.0 high 228.0 low 166.0}
    # sw_activecd at each fet process corner of the kit, um
    variable activecd {tt 0.0 ss 0.0225 ff -0.0225 sf 0.0 fs 0.0}
    # pfom_dw of the card, um
    variable pfom_dw 0.004
}
source [file join [file dirname [info script]] lib.tcl]

# body resistance of the A string by hand: units x rsh l / weff. the card's
# dw (-sw_activecd - pfom_dw/2) comes off each edge, so weff = w + 2 sw_activecd
# + pfom_dw; the heads, contacts and wiring add nothing in the kit's subcircuit
# or the extraction, and at 27 C the card's tc terms add nothing (ngspice drops
# its tref and takes tnom, 27 C)
proc r3::hand_kohm {p res process} {
    variable rsh
    variable activecd
    variable pfom_dw
    if {![dict exists $rsh $res]} { error "no sheet resistance for res corner '$res'" }
    if {![dict exists $activecd $process]} { error "no sw_activecd for process corner '$process'" }
    set weff [expr {[dict get $p w] + 2 * [dict get $activecd $process] + $pfom_dw}]
    return [expr {[dict get $p units] * [dict get $rsh $res] * [dict get $p l] / $weff / 1e3}]
}

proc r3::run {} {
    variable cell
    variable volts
    set dir [bg::env SIGNOFF_DIR]
    set header [bg::env SIGNOFF_HEADER]
    set netlist [bg::env SIGNOFF_NETLIST]
    set res [bg::env SIGNOFF_RES]
    set process [bg::env SIGNOFF_PROCESS]
    if {[bg::env SIGNOFF_TEMP] != 27} {
        error "the hand value holds at 27 C only, not at SIGNOFF_TEMP = $::env(SIGNOFF_TEMP)"
    }

    # units of the sweep entry
    lassign [pb::entry $cell] prim p
    if {$prim ne "res_array" || [dict get $p device] ne "res_generic_pd"} { error "$cell is not of res_generic_pd" }
    foreach key {w l units dummies} {
        if {![dict exists $p $key]} { error "the sweep entry of $cell gives no $key" }
    }
    set expected [expr {2 * [dict get $p units] + 2 * [dict get $p dummies]}]

    # A from 0.7 V into an ammeter, B grounded, body on VDD
    set cells [bg::slurp $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $cells -> ports]
        || [string tolower [string trim $ports]] ne "a1 a2 b1 b2 vdd"} {
        error "the netlist holds no .subckt $cell A1 A2 B1 B2 VDD"
    }
    set top "Vdd vdd 0 [bg::env SIGNOFF_VDD]\nVa a1 0 $volts\nVm a2 0 0\nXdut a1 a2 0 0 vdd $cell\n"
    set units [pdrs0::units "$cells\n$top" xdut]
    pdrs0::check $units $expected

    set deck [file join $dir r3_string.sp]
    set fh [open $deck w]
    puts $fh "r3_string: the A string of $cell, $volts V across it, body on VDD"
    puts $fh ".include $header"
    puts $fh ".include $netlist"
    puts $fh $top
    puts $fh ".control"
    puts $fh [pdrs0::lines $units]
    puts $fh "op"
    puts $fh "let r_a_kohm = $volts / i(vm) / 1e3"
    puts $fh "let lost_a = i(va) + i(vm)"
    puts $fh "print r_a_kohm lost_a"
    puts $fh [pdrs0::probe $units]
    puts $fh ".endc"
    puts $fh ".end"
    close $fh

    set out [pdrs0::ngspice $deck $bg::init]
    set fh [open [file join $dir r3_string.out] w]
    puts -nonewline $fh $out
    close $fh

    # figures, then the junction checks
    set r [bg::figure $out r_a_kohm]
    set lost [bg::figure $out lost_a]
    set hand [r3::hand_kohm $p $res $process]
    puts "units = [llength $units]"
    puts [format "r_a_kohm = %.3f" $r]
    puts [format "r_hand_kohm = %.3f" $hand]
    puts [format "r_departure_pct = %.4f" [expr {100.0 * ($r / $hand - 1)}]]
    puts [format "a_lost_na = %.4f" [expr {abs($lost) * 1e9}]]
    set imax [pdrs0::junction_max $out $units]
    puts [format "junction_max_a = %.4g" $imax]
    pdrs0::judge $imax
    # the current lost between A1 and A2 is the A string's junction current
    # as the solution carries it
    if {abs($lost) > $pdrs0::limit} {
        error "[format %.4g [expr {abs($lost)}]] A is lost between A1 and A2, above $pdrs0::limit A"
    }
}

if {[catch r3::run msg]} {
    puts stderr "r3_string: $msg"
    exit 1
}
