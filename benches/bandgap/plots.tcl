#!/usr/bin/env tclsh
# the startup bench, for the time its switch opens
source [file join [file dirname [info script]] startup.tcl]

namespace eval plots {
    variable runs  [file join $bg::root build signoff bandgap spec]
    variable data  [file join $bg::root build plots]
    variable out   [file join $bg::root doc plots]
    variable corners {tt ss ff}
    variable width 640
    variable height 400
}

proc plots::log {folder name} {
    set file [file join $folder $name]
    if {![file isfile $file]} { error "no $file: run signoff run signoff/bandgap.toml first" }
    return [bg::slurp $file]
}

proc plots::columns {file table {scale {1 1}}} {
    lassign $scale sx sy
    set text ""
    foreach row $table { append text [format "%.9g %.9g\n" [expr {[lindex $row 0] * $sx}] [expr {[lindex $row 1] * $sy}]] }
    bg::spit $file $text
}

# gnuplot's svg of the plot lines, with the generator named below the xml
# declaration
proc plots::gnuplot {lines target} {
    variable out
    variable width
    variable height
    file mkdir $out
    set file [file join $out $target]
    set head [list "set terminal svg size $width,$height font 'sans,12'" "set output '$file'" "set grid"]
    exec gnuplot << [join [concat $head $lines] \n]
    set lines [split [bg::slurp $file] \n]
    set note "<!-- written by make plots (tclsh benches/bandgap/plots.tcl) from the signoff run's logs -->"
    bg::spit $file [join [linsert $lines 1 $note] \n]
    puts "plots: wrote $file"
}

# VREF over temperature at each corner, from the tc bench
proc plots::temperature {} {
    variable runs
    variable data
    variable corners
    set plot {}
    foreach corner $corners {
        set table [bg::table [plots::log [file join $runs tc $corner] tc.out] temp-sweep v(vref)]
        set file [file join $data vref_$corner.dat]
        plots::columns $file $table {1 1e3}
        lappend plot "'$file' using 1:2 with linespoints title '$corner, [format %.2f [bg::box $table]] ppm/C'"
    }
    set target vref_temperature.svg
    plots::gnuplot [list "set xlabel 'temperature (C)'" "set ylabel 'VREF (mV)'" "set xrange \[-40:85\]" "set key top left" \
        "plot [join $plot {, }]"] $target
}

# the start-up transients of both cases at the slowest point of the run
proc plots::startup {} {
    variable runs
    variable data
    set slowest ""
    foreach folder [glob -nocomplain -directory [file join $runs startup] -type d *] {
        set log [plots::log $folder command.log]
        set t [bg::figure $log t_settle_us]
        if {$slowest eq "" || $t > [lindex $slowest 1]} { set slowest [list $folder $t] }
    }
    if {$slowest eq ""} { error "no startup run in $runs" }
    lassign $slowest folder t
    set point [file tail $folder]
    set plot {}
    foreach {case title} [list ramp "case 1, VDD ramp from 0 V" hold "case 2, V_BIAS let go at [format %g [expr {$startup::open * 1e6}]] us"] {
        set table [bg::table [plots::log $folder startup_$case.out] time v(vref)]
        set file [file join $data startup_$case.dat]
        plots::columns $file $table {1e6 1}
        lappend plot "'$file' using 1:2 with lines title '$title'"
    }
    set target startup.svg
    plots::gnuplot [list "set title 'start-up at [string map {_ { }} $point], [format %.1f $t] us'" \
        "set xlabel 'time (us)'" "set ylabel 'VREF (V)'" "set xrange \[0:300\]" "set yrange \[-0.5:1.6\]" \
        "plot [join $plot {, }]"] $target
}

bg::main plots {
    file mkdir $plots::data
    plots::temperature
    plots::startup
}
