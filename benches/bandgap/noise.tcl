#!/usr/bin/env tclsh
source [file join [file dirname [info script]] bench.tcl]

namespace eval noise {
    # the band of the row, Hz, its points a decade and the densities printed
    variable start  0.1
    variable stop   10
    variable points 10
    variable at     {0.1 1 10}
    # largest difference between ngspice's total and the integral of its
    # spectrum, as a share of the integral
    variable agree  0.01
}

# rms over fa to fb of a density d(f) through (f1, d1) and (f2, d2) as a
# power law, V/sqrt(Hz) in, V out
proc noise::power_law {f1 d1 f2 d2 fa fb} {
    foreach name {f1 d1 f2 d2 fa fb} {
        set $name [bg::number [set $name] "the power law's $name"]
        if {[set $name] <= 0} { error "the power law takes positive numbers, not $name = [set $name]" }
    }
    if {$f1 == $f2} { error "the power law needs two frequencies, not $f1 twice" }
    set power [expr {2 * log($d2 / $d1) / log($f2 / $f1) + 1}]
    if {abs($power) < 1e-9} {
        set area [expr {$d1 * $d1 * $f1 * log($fb / $fa)}]
    } else {
        set area [expr {$d1 * $d1 * pow($f1, 1 - $power) * (pow($fb, $power) - pow($fa, $power)) / $power}]
    }
    return [expr {sqrt($area)}]
}

# rms of a spectrum table {f d} over its span, a power law between points
proc noise::integrate {table} {
    if {[llength $table] < 2} { error "the spectrum has [llength $table] points, not 2 or more" }
    set area 0.0
    set rows [lsort -real -index 0 $table]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] f1 d1
        lassign [lindex $rows $i] f2 d2
        set rms [noise::power_law $f1 $d1 $f2 $d2 $f1 $f2]
        set area [expr {$area + $rms * $rms}]
    }
    return [expr {sqrt($area)}]
}

# the spectrum of onoise_spectrum, V/sqrt(Hz), on its grid; a density
# that is not positive fails (the kit's nfet_g5v0d10v5 gives negative
# thermal noise when fully on)
proc noise::spectrum {out} {
    variable start
    variable stop
    variable points
    set table [bg::table $out frequency onoise_spectrum]
    set n [expr {round(log10($stop / $start) * $points) + 1}]
    if {[llength $table] != $n} { error "the spectrum has [llength $table] points, not the $n from $start to $stop Hz" }
    if {abs([lindex $table 0 0] - $start) > 1e-6 * $start || abs([lindex $table end 0] - $stop) > 1e-6 * $stop} {
        error "the spectrum spans [lindex $table 0 0] to [lindex $table end 0] Hz, not $start to $stop Hz"
    }
    foreach row $table {
        if {[lindex $row 1] <= 0} { error "the density at [lindex $row 0] Hz is [lindex $row 1] V/sqrt(Hz), not positive" }
    }
    return $table
}

# ngspice's total, V rms, against the integral of its spectrum
proc noise::total {out table} {
    variable agree
    set total [bg::figure $out onoise_total]
    if {$total <= 0} { error "onoise_total is $total V, not positive" }
    set integral [noise::integrate $table]
    if {abs($total - $integral) > $agree * $integral} {
        error [format "onoise_total, %.6g V, is not the integral of its spectrum, %.6g V" $total $integral]
    }
    return $total
}

# per-device totals of onoise_total, V rms: {device value} and
# {component value} lists. a component is a device's name with one more
# word after a dot (mosfets) or an underscore (the others)
proc noise::devices {out} {
    set names [dict create]
    foreach {all name value} [regexp -all -inline -line {^onoise_total[._](\S+) = (\S*)\s*$} $out] {
        if {[dict exists $names $name]} { error "two lines of onoise_total for $name" }
        set value [bg::number $value "the noise of $name"]
        if {$value < 0} { error [format "the noise of %s is %g V, negative" $name $value] }
        dict set names $name $value
    }
    if {![dict size $names]} { error "no line of onoise_total for a device in the ngspice output" }
    set devices {}
    set components {}
    dict for {name value} $names {
        set parent ""
        foreach sep {. _} {
            set cut [string last $sep $name]
            if {$cut > 0 && [dict exists $names [string range $name 0 [expr {$cut - 1}]]]} {
                set parent [string range $name 0 [expr {$cut - 1}]]
            }
        }
        if {$parent eq ""} {
            lappend devices $name $value
        } else {
            lappend components [string range $name [expr {[string length $parent] + 1}] end] $value
        }
    }
    return [list $devices $components]
}

# the group of a device: its instance path, arrayed names taken whole
proc noise::group {device} {
    set path [lrange [split $device .] 1 end-1]
    if {![llength $path]} { error "the device '$device' has no instance path" }
    set out {}
    foreach word $path {
        if {[regsub {_[0-9]+$} $word "" word]} { lappend out $word; break }
        lappend out $word
    }
    return [join $out .]
}

# shares of the noise power by group, largest first, and the flicker
# share; the devices must add up to the total
proc noise::shares {out total} {
    variable agree
    lassign [noise::devices $out] devices components
    set power 0.0
    set groups [dict create]
    set counts [dict create]
    foreach {name value} $devices {
        set power [expr {$power + $value * $value}]
        set group [noise::group $name]
        dict incr counts $group
        if {![dict exists $groups $group]} { dict set groups $group 0.0 }
        dict set groups $group [expr {[dict get $groups $group] + $value * $value}]
    }
    if {abs(sqrt($power) - $total) > $agree * $total} {
        error [format "the devices add up to %.6g V, not to onoise_total, %.6g V" [expr {sqrt($power)}] $total]
    }
    set flicker 0.0
    set terms 0
    foreach {name value} $components {
        if {$name eq "1overf"} {
            set flicker [expr {$flicker + $value * $value}]
            incr terms
        }
    }
    if {!$terms} { error "no device has a 1overf term in the ngspice output" }
    set list {}
    dict for {group value} $groups {
        lappend list [list $group [dict get $counts $group] [expr {100 * $value / ($total * $total)}]]
    }
    return [list [lsort -real -decreasing -index 2 $list] [expr {100 * $flicker / ($total * $total)}]]
}

# the deck: the op and its junction probes, then the noise of VREF
proc noise::deck {settings top units vdd} {
    variable start
    variable stop
    variable points
    set control [list "op" [pdrs0::probe $units] "noise v(vref) vdd dec $points $start $stop 1" \
                     "setplot noise1" "print onoise_spectrum" "setplot noise2" "print all"]
    return [bg::deck "bandgap noise: VREF from $start to $stop Hz at [dict get $settings SIGNOFF_CORNER], [dict get $settings SIGNOFF_TEMP] C, $vdd V" \
                $settings $top $units $vdd $control]
}

# the figures of a log
proc noise::report {out units temp} {
    variable at
    bg::ran_at $out $temp "the analyses"
    set table [noise::spectrum $out]
    set total [noise::total $out $table]
    puts [format "vn_uv = %.6g" [expr {$total * 1e6}]]
    foreach f $at {
        puts [format "density_%shz_nv = %.6g" [string map {. p} $f] [expr {[bg::at $table $f] * 1e9}]]
    }
    lassign [noise::shares $out $total] groups flicker
    puts [format "flicker_pct = %.4f" $flicker]
    foreach row [lrange $groups 0 4] {
        lassign $row group count share
        puts [format "contributor %s, %d %s: %.2f %% of the noise power" $group $count [expr {$count == 1 ? "device" : "devices"}] $share]
    }
    bg::junction $out $units
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bg::main noise {
        set vdd [bg::env SIGNOFF_VDD]
        lassign [bg::setup $vdd "dc $vdd ac 1"] settings top units
        set temp [bg::number [dict get $settings SIGNOFF_TEMP] SIGNOFF_TEMP]
        lassign [bg::attempt $settings noise [noise::deck $settings $top $units $vdd]] out failure
        bg::finish $failure { noise::report $out $units $temp }
    }
}
