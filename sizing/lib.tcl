namespace eval size {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kq [expr {1.380649e-23 / 1.602176634e-19}]
    variable kelvin 273.15
    variable t0 27.0
    variable temps {}
    for {set t -40} {$t <= 85} {incr t 5} { lappend temps $t }
    variable fit_limit 0.10
    variable current_limit 1.6e-6
    variable box_limit 60.0
    variable runs 0
    variable scratch [file join $root build sizing]
}

source [file join $size::root benches pd_rs0.tcl]

# kit card coefficients of the resistor bodies, each about its own tnom
namespace eval size {
    variable card {
        res_high_po    {tc1 0.514e-3  tc2 1.22e-6  tnom 30}
        res_generic_pd {tc1 1.259e-3  tc2 2.204e-6 tnom 30}
        res_xhigh_po   {tc1 -2.47e-3  tc2 2.7e-6   tnom 25}
    }
}

# least squares
proc size::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-300} {
            error "least squares: the normal equations are singular"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            set new {}
            foreach a [lindex $matrix $r] b [lindex $matrix $c] {
                lappend new [expr {$a - $f * $b}]
            }
            lset matrix $r $new
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $x
}

# y against basis columns; coefficients and rms residual
proc size::lsq {columns ys} {
    set k [llength $columns]
    set n [llength $ys]
    if {$n < $k + 1} {
        error "least squares: $n points for $k coefficients"
    }
    foreach c $columns {
        if {[llength $c] != $n} { error "least squares: a column of [llength $c] points against $n values" }
    }
    set a {}
    set b {}
    for {set i 0} {$i < $k} {incr i} {
        set row {}
        for {set j 0} {$j < $k} {incr j} {
            set s 0.0
            foreach u [lindex $columns $i] v [lindex $columns $j] { set s [expr {$s + $u * $v}] }
            lappend row $s
        }
        lappend a $row
        set s 0.0
        foreach u [lindex $columns $i] y $ys { set s [expr {$s + $u * $y}] }
        lappend b $s
    }
    set x [size::solve $a $b]
    set ss 0.0
    for {set p 0} {$p < $n} {incr p} {
        set f 0.0
        for {set i 0} {$i < $k} {incr i} {
            set f [expr {$f + [lindex $x $i] * [lindex $columns $i $p]}]
        }
        set ss [expr {$ss + ($f - [lindex $ys $p]) ** 2}]
    }
    return [list $x [expr {sqrt($ss / $n)}]]
}

# relative temperature coefficient about t0 (eq. 5 and 6 before their signs)
proc size::tc_fit {temps values} {
    set line [size::line_fit $temps $values]
    set r0 [dict get $line at_t0]
    if {$r0 <= 0} { error "temperature fit: R(27 C) = $r0 is not positive" }
    return [dict create r0 $r0 k [expr {[dict get $line slope] / $r0}] residual [expr {[dict get $line residual] / $r0}]]
}

# the card's body over the same points, through the same fit
proc size::card_k {kind} {
    variable card
    variable temps
    if {![dict exists $card $kind]} { error "no card coefficients for $kind" }
    dict with card $kind {}
    set values {}
    foreach t $temps {
        set d [expr {$t - $tnom}]
        lappend values [expr {1.0 + $tc1 * $d + $tc2 * $d * $d}]
    }
    return [dict get [size::tc_fit $temps $values] k]
}

# stop when a fit departs from its card by more than fit_limit
proc size::card_check {kind k_fit k_card} {
    variable fit_limit
    set off [expr {($k_fit - $k_card) / abs($k_card)}]
    if {abs($off) > $fit_limit} {
        error [format "%s: fitted %.4g /K departs from the card's %.4g /K by %+.1f %%, past %.0f %%" \
            $kind $k_fit $k_card [expr {100 * $off}] [expr {100 * $fit_limit}]]
    }
    return $off
}

# eq. 1: V_EB = V_BG + b T - (eta - m) (k/q) T ln(T/Tr); returns V_BG, eta - m, V_EB(Tr), rms
proc size::eq1_fit {temps veb} {
    variable kq
    variable kelvin
    variable t0
    set tr [expr {$t0 + $kelvin}]
    set ones {}
    set lin {}
    set curve {}
    foreach t $temps {
        set tk [expr {$t + $kelvin}]
        lappend ones 1.0
        lappend lin $tk
        lappend curve [expr {-$kq * $tk * log($tk / $tr)}]
    }
    lassign [size::lsq [list $ones $lin $curve] $veb] x rms
    lassign $x vbg b eta_m
    return [dict create vbg $vbg eta_m $eta_m veb_tr [expr {$vbg + $b * $tr}] residual $rms]
}

# straight line: value at t0 and slope per K
proc size::line_fit {temps values} {
    variable t0
    set ones {}
    set dt {}
    foreach t $temps {
        lappend ones 1.0
        lappend dt [expr {$t - $t0}]
    }
    lassign [size::lsq [list $ones $dt] $values] x rms
    return [dict create at_t0 [lindex $x 0] slope [lindex $x 1] residual $rms]
}

# eq. 4 with an offset: V_PTAT = eta (k/q) T ln(K2/K1) + V_0; eta from the slope
proc size::eq4_fit {temps vptat ratio} {
    variable kq
    variable kelvin
    if {$ratio <= 1} { error "eq. 4: the pair's ratio $ratio is not above 1" }
    set x {}
    set ones {}
    foreach t $temps {
        lappend x [expr {$kq * ($t + $kelvin) * log($ratio)}]
        lappend ones 1.0
    }
    lassign [size::lsq [list $x $ones] $vptat] coef rms
    return [dict create eta [lindex $coef 0] offset [lindex $coef 1] residual $rms]
}

# eq. 8: R3/R1 whose T^2 term of V_R3 cancels eq. 1's curvature at Tr
proc size::eq8 {eta_m dveb_slope k1 k3} {
    variable kq
    variable kelvin
    variable t0
    if {$eta_m <= 0} { error "eq. 8: eta - m = $eta_m leaves no curvature to cancel" }
    set ks [expr {$k1 + $k3}]
    if {$ks <= 0} { error "eq. 8: K1 + K3 = $ks leaves no T^2 term to cancel the curvature" }
    if {$dveb_slope <= 0} { error "eq. 8: Delta V_EB falls with temperature ($dveb_slope V/K)" }
    return [expr {$eta_m * $kq / (2.0 * ($t0 + $kelvin) * $dveb_slope * $ks)}]
}

# eq. 11: the PTAT product for zero slope of VREF at t0
proc size::eq11 {ctat_slope eta} {
    variable kq
    if {$eta <= 0} { error "eq. 11: eta $eta is not positive" }
    set lnp [expr {-$ctat_slope / 2.0 / ($eta * $kq)}]
    if {$lnp <= 0} { error "eq. 11: V_CTAT/2 rises with temperature ($ctat_slope V/K), no PTAT product cancels it" }
    return [expr {exp($lnp)}]
}

# three stages of small sides f1 (one for all, or one a stage) and whole
# large sides nearest the product, within 0.5 % of it, and as even as the
# fingers allow
proc size::ratios {product f1 {f2_max {}}} {
    if {[llength $f1] == 1} { set f1 [lrepeat 3 $f1] }
    if {[llength $f1] != 3} { error "eq. 11: [llength $f1] small sides for three stages" }
    foreach a $f1 {
        if {![string is integer -strict $a] || $a < 1} { error "eq. 11: the small side $a is not a whole number of fingers" }
    }
    if {$f2_max eq ""} { set f2_max [expr {24 * [tcl::mathfunc::max {*}$f1]}] }
    if {![string is integer -strict $f2_max] || $f2_max <= [tcl::mathfunc::max {*}$f1]} {
        error "eq. 11: the most fingers of a large side, '$f2_max', is not a whole number above the small sides $f1"
    }
    set best {}
    set goal [expr {log($product)}]
    lassign $f1 a1 a2 a3
    for {set p [expr {$a1 + 1}]} {$p <= $f2_max} {incr p} {
        for {set q [expr {$a2 + 1}]} {$q <= $f2_max} {incr q} {
            for {set r [expr {$a3 + 1}]} {$r <= $f2_max} {incr r} {
                set ln [expr {log(double($p) * $q * $r / ($a1 * $a2 * $a3))}]
                set err [expr {abs($ln - $goal)}]
                set size [expr {$p + $q + $r}]
                set spread [expr {max($p, $q, $r) - min($p, $q, $r)}]
                set key [list [expr {round($err / 0.005)}] $spread $size]
                if {$best eq "" || [size::before $key [lindex $best 0]]} {
                    set best [list $key [list [list $a1 $p] [list $a2 $q] [list $a3 $r]] $ln]
                }
            }
        }
    }
    if {$best eq ""} { error "eq. 11: no large side up to $f2_max exceeds the small sides $f1" }
    set reached [expr {exp([lindex $best 2])}]
    if {abs(log($reached / $product)) > log(1.1)} {
        error [format "eq. 11: whole fingers over %s up to %d reach %.4g, not the product %.4g" [join $f1 :] $f2_max $reached $product]
    }
    return [dict create stages [lindex $best 1] product $reached]
}

# VREF at t0 of a tap voltage whose slope the stages cancel. v0 is the
# stages' offset of eq. 4 for each unit of ln P, which the kit's lvt pair
# shows at about its PTAT term (doc/sizing.md)
proc size::vref_at_t0 {tap slope eta v0} {
    variable kq
    variable t0
    variable kelvin
    set lnp [expr {log([size::eq11 $slope $eta])}]
    return [dict create lnp $lnp vref [expr {$tap / 2.0 + $lnp * ($eta * $kq * ($t0 + $kelvin) + $v0)}]]
}

# the fraction f of a probe string whose tap, V_EB1 + f V_R3, gives VREF at
# the target; VREF falls as f grows, and f is bisected between lo and 0.9 of
# the fraction whose tap is flat at t0
proc size::target_fraction {temps veb1 vr3 target eta v0 lo} {
    set rise [size::slope_at_t0 $temps $vr3]
    if {$rise <= 1e-9} { error "VREF target: V_R3 does not rise with temperature ($rise V/K)" }
    set hi [expr {-0.9 * [size::slope_at_t0 $temps $veb1] / $rise}]
    if {$hi <= $lo} { error "VREF target: the tap is flat at a fraction of [format %.3g [expr {$hi / 0.9}]], below $lo" }
    set at_lo [size::fraction_vref $temps $veb1 $vr3 $lo $eta $v0]
    set at_hi [size::fraction_vref $temps $veb1 $vr3 $hi $eta $v0]
    if {!($at_lo >= $target && $at_hi <= $target)} {
        error [format "VREF target %.4f V lies outside %.4f to %.4f V of the tap fractions %g to %g" $target $at_lo $at_hi $lo $hi]
    }
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {($lo + $hi) / 2.0}]
        if {[size::fraction_vref $temps $veb1 $vr3 $f $eta $v0] > $target} { set lo $f } else { set hi $f }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# predicted VREF at t0 of the tap V_EB1 + f V_R3
proc size::fraction_vref {temps veb1 vr3 f eta v0} {
    set tap [lmap a $veb1 b $vr3 {expr {$a + $f * $b}}]
    return [dict get [size::vref_at_t0 [size::quadratic_at_t0 $temps $tap] [size::slope_at_t0 $temps $tap] $eta $v0] vref]
}

# the correction step: ln P less the simulated slope of VREF over the
# stages' simulated eta
proc size::correct {lnp slope eta} {
    variable kq
    if {$eta <= 0} { error "correction: eta $eta is not positive" }
    set out [expr {$lnp - $slope / ($eta * $kq)}]
    if {$out <= 0} { error [format "correction: a slope of %.4g V/K asks for ln P %.4g" $slope $out] }
    return $out
}

# the vref row's window, from the locked limits file
proc size::vref_window {file} {
    set rows {}
    set in 0
    foreach line [split [size::slurp $file] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} { lappend rows $row }
            set in [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$in || ![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[dict exists $row $key]} { error "$file: a spec row gives $key twice" }
        dict set row $key [string trim $value]
    }
    if {$in} { lappend rows $row }
    set found {}
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq {"vref"}} { lappend found $row }
    }
    if {[llength $found] != 1} { error "$file: [llength $found] vref rows, not 1" }
    set window {}
    foreach key {min max} {
        if {![dict exists [lindex $found 0] $key]} { error "$file: the vref row has no $key" }
        set value [dict get [lindex $found 0] $key]
        if {![string is double -strict $value]} { error "$file: the vref row's $key '$value' is no number" }
        lappend window $value
    }
    return $window
}

proc size::before {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# quadratic fit about t0: value, slope and T^2 coefficient
proc size::quadratic {temps values} {
    variable t0
    set ones {}
    set d {}
    set d2 {}
    foreach t $temps {
        lappend ones 1.0
        lappend d [expr {$t - $t0}]
        lappend d2 [expr {($t - $t0) ** 2}]
    }
    return [lindex [size::lsq [list $ones $d $d2] $values] 0]
}

proc size::slope_at_t0 {temps values} { return [lindex [size::quadratic $temps $values] 1] }

proc size::quadratic_at_t0 {temps values} { return [lindex [size::quadratic $temps $values] 0] }

proc size::curvature {temps values} { return [lindex [size::quadratic $temps $values] 2] }

# box of a curve, ppm/C
proc size::box {values span} {
    if {![llength $values]} { error "box of no value" }
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} { error "box of a curve whose mean $mean is not positive" }
    return [expr {($hi - $lo) / ($mean * $span) * 1e6}]
}

# best of the codes: code, box
proc size::best_code {boxes} {
    if {![llength $boxes]} { error "best code of no code" }
    set best {}
    set i 0
    foreach b $boxes {
        if {$best eq "" || $b < [lindex $best 1]} { set best [list $i $b] }
        incr i
    }
    return $best
}

# the worse of named boxes, in any order
proc size::worst {cases} {
    if {[llength $cases] % 2} { error "worst of {$cases}: a name without its value" }
    set name {}
    set value {}
    foreach {n v} $cases {
        if {$value eq "" || $v > $value} {
            set name $n
            set value $v
        }
    }
    if {$name eq ""} { error "worst of no case" }
    return [list $name $value]
}

# supply current of the planned branches
proc size::current_sum {unit branches} {
    variable current_limit
    set sum 0.0
    if {$unit < 0} { error "current of a branch unit $unit is negative" }
    foreach {name fraction} $branches {
        if {$fraction < 0} { error "branch $name has a negative share $fraction" }
        set sum [expr {$sum + $fraction * $unit}]
    }
    if {$sum > $current_limit} {
        error [format "supply current %.3f uA of the planned branches is past %.2f uA" [expr {$sum * 1e6}] [expr {$current_limit * 1e6}]]
    }
    return $sum
}

# VREF decoupling bound: the last tail slews it 0.6 V in 150 us
proc size::decap_max {tail} {
    return [expr {$tail * 150e-6 / 0.6}]
}

# ngspice output: 'temp T' then 'name = value' lines; dict T -> name -> value
proc size::table {text names {temps {}}} {
    set out [dict create]
    set t {}
    foreach line [split $text \n] {
        if {[regexp {^temp\s+(\S+)\s*$} $line -> tv]} {
            if {![string is double -strict $tv]} { error "ngspice output: garbled temperature '$tv'" }
            set t [expr {double($tv)}]
            if {[dict exists $out $t]} { error "ngspice output: temperature $tv twice" }
            dict set out $t [dict create]
            continue
        }
        if {$t ne "" && [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[lsearch -exact $names $name] < 0} continue
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "ngspice output: garbled value '$value' of $name at $t C"
            }
            if {[dict exists $out $t $name]} { error "ngspice output: $name twice at $t C" }
            dict set out $t $name [expr {double($value)}]
        }
    }
    if {[dict size $out] == 0} { error "ngspice output: no 'temp' line" }
    if {[llength $temps]} {
        foreach want $temps {
            if {![dict exists $out [expr {double($want)}]]} { error "ngspice output: no data at $want C" }
        }
    }
    dict for {tv row} $out {
        foreach name $names {
            if {![dict exists $row $name]} { error "ngspice output: no $name at $tv C" }
        }
    }
    return $out
}

# wrdata of a dc temperature sweep: rows of x y pairs, one pair a name;
# dict T -> name -> value, like size::table
proc size::sweep_data {text names temps} {
    set out [dict create]
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2 * [llength $names]} { error "sweep data: a row of [llength $words] numbers for [llength $names] names" }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} { error "sweep data: garbled number '$word'" }
        }
        set t [expr {double([lindex $words 0])}]
        if {[dict exists $out $t]} { error "sweep data: temperature $t twice" }
        set row {}
        foreach name $names {x y} [lrange $words 0 end] {
            if {$x != [lindex $words 0]} { error "sweep data: the scales of one row differ ($x, [lindex $words 0])" }
            dict set row $name [expr {double($y)}]
        }
        dict set out $t $row
    }
    if {[dict size $out] != [llength $temps]} { error "sweep data: [dict size $out] temperatures, not [llength $temps]" }
    foreach t $temps {
        if {![dict exists $out [expr {double($t)}]]} { error "sweep data: no row at $t C" }
    }
    return $out
}

# one column of a table at the sweep's temperatures
proc size::column {table name} {
    variable temps
    set out {}
    foreach t $temps { lappend out [dict get $table [expr {double($t)}] $name] }
    return $out
}

# one value at t0
proc size::at_t0 {table name} {
    variable t0
    return [dict get $table [expr {double($t0)}] $name]
}

proc size::slurp {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

proc size::spit {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# model header: a corner section of the kit, file by file, with the
# resistor parameters of res and override lines after them
proc size::header {process res {overrides {}}} {
    if {$res ni {nom high low}} { error "resistor corner $res is not one of nom, high, low" }
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out {}
    set in 0
    foreach line [split [size::slurp [file join $dir sky130.lib.spice]] \n] {
        if {[regexp "^\\.lib $process\\s*\$" $line]} {
            set in 1
        } elseif {$in && [string match .endl* $line]} {
            set in 0
            break
        } elseif {$in && [regexp {^\.include\s+"?([^"\s]+)} $line -> f]} {
            if {[regexp {parameters_res_\w+\.spice} $f]} {
                set f [regsub {parameters_res_\w+} $f parameters_res_$res]
                lappend out ".include [file join $dir $f]"
                foreach {name from} $overrides {
                    lappend out [size::res_param $name $from]
                }
            } else {
                lappend out ".include [file join $dir $f]"
            }
        } elseif {$in && [string match .* $line]} {
            lappend out $line
        }
    }
    if {![llength $out]} { error "the kit's combined library has no section $process" }
    return [join $out \n]
}

# one resistor parameter line of the kit's res_low, res_nom or res_high file
proc size::res_param {name from} {
    set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_res_$from.spice]
    foreach line [split [size::slurp $file] \n] {
        if {[regexp "^\\.param\\s+[string map {. \\.} $name]\\s*=" $line]} { return $line }
    }
    error "parameters_res_$from has no $name"
}

# ngspice batch run in its own folder
proc size::ngspice {name deck {cmd ngspice}} {
    variable scratch
    variable runs
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    size::spit [file join $dir $name.sp] $deck
    incr runs
    set init [list "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"]
    if {[catch {pdrs0::ngspice [file join $dir $name.sp] $init $cmd} out]} {
        error [string map [list [file join $dir $name.sp] $name] $out]
    }
    size::spit [file join $dir $name.out] $out
    return $out
}


# a deck template with @key@ fields
proc size::fill {template fields} {
    set text $template
    dict for {k v} $fields { set text [string map [list "@$k@" $v] $text] }
    if {[regexp {@([A-Za-z_0-9-]+)@} $text -> left]} { error "deck template: field @$left@ is not filled" }
    return $text
}

# ngspice loop over the temperatures and t0
proc size::temp_loop {body} {
    variable temps
    variable t0
    return "foreach t $temps [expr {int($t0)}]\n  option temp=\$t\n  op\n  echo \"temp \$t\"\n$body\nend"
}
