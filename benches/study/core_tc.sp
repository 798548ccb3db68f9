core_tc: V_R3 of the bandgap core from -40 to 85 C under five R1, R3 cases
* ideal amplifier and resistors round the kit's pnps: I = dVEB / R1, V_R3 = I R3
* r1 flat as ngspice simulates it; r3 at the coefficients ngspice applies

.lib corners.lib tt

.param r1tt = 539.7055k  r1ss = 620.6558k  r1ff = 458.7553k
.param r3tt = 1079.162k  r3ss = 1195.398k  r3ff = 952.0168k

.subckt core vdd ctat r1val=540k r3val=1080k r1tc1=0 r1tc2=0
* ideal amplifier and mirror, 1 uA/V into both branches
* 1 pA more in each branch, so that the zero-current state is no solution
* one op a temperature: a dc temp sweep of this loop stalled, up to 11 mV off in dVEB
Eamp ctl 0 x ptop 1e4
B3   vdd ctat I = 1u * max(v(ctl), 0) + 1p
B1   vdd ptop I = 1u * max(v(ctl), 0) + 1p
R3   ctat x {r3val} tc1=1.259e-3 tc2=2.204e-6
Xq1  0 0 x sky130_fd_pr__pnp_05v5_W3p40L3p40
R1   ptop y {r1val} tc1={r1tc1} tc2={r1tc2}
Xq2  0 0 y sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
.ends core

Vdd vdd 0 1.8
* cases a to e: r1 and r3 at tt, r1 with its card coefficient, then the extremes
Xa vdd ca core r1val={r1tt} r3val={r3tt}
Xb vdd cb core r1val={r1tt} r3val={r3tt} r1tc1=-2.4714e-3 r1tc2=2.7134e-6
Xc vdd cc core r1val={r1ff} r3val={r3tt}
Xd vdd cd core r1val={r1ff} r3val={r3ss}
Xe vdd ce core r1val={r1ss} r3val={r3ff}

.control
set num_threads=1
* each V_R3 kept in a variable, 6 digits
option temp=-40
op
let dveb = 1000 * (v(xa.x) - v(xa.y))
echo "case a at -40 C: dVEB = $&dveb mV"
let a = 1000 * (v(ca) - v(xa.x))
let b = 1000 * (v(cb) - v(xb.x))
let c = 1000 * (v(cc) - v(xc.x))
let d = 1000 * (v(cd) - v(xd.x))
let e = 1000 * (v(ce) - v(xe.x))
set a1 = "$&a" b1 = "$&b" c1 = "$&c" d1 = "$&d" e1 = "$&e"
option temp=27
op
let dveb = 1000 * (v(xa.x) - v(xa.y))
let i_na = dveb / 539.7055e3 * 1e6
echo "case a at 27 C: dVEB = $&dveb mV, I = $&i_na nA"
let a = 1000 * (v(ca) - v(xa.x))
let b = 1000 * (v(cb) - v(xb.x))
let c = 1000 * (v(cc) - v(xc.x))
let d = 1000 * (v(cd) - v(xd.x))
let e = 1000 * (v(ce) - v(xe.x))
set a2 = "$&a" b2 = "$&b" c2 = "$&c" d2 = "$&d" e2 = "$&e"
option temp=85
op
let dveb = 1000 * (v(xa.x) - v(xa.y))
echo "case a at 85 C: dVEB = $&dveb mV"
let a = 1000 * (v(ca) - v(xa.x))
let b = 1000 * (v(cb) - v(xb.x))
let c = 1000 * (v(cc) - v(xc.x))
let d = 1000 * (v(cd) - v(xd.x))
let e = 1000 * (v(ce) - v(xe.x))
set a3 = "$&a" b3 = "$&b" c3 = "$&c" d3 = "$&d" e3 = "$&e"
let rise_a = $a3 - $a1
let rise = $a3 - $a1
let added = rise - rise_a
let at_vref = added / 2
let ppm = abs(at_vref) / (0.6 * 125) * 1e3
echo "case a: V_R3 = $a1 mV at -40 C, $a2 mV at 27 C, $a3 mV at 85 C; rise $&rise mV"
echo "case a: added slope $&added mV on V_CTAT, $&at_vref mV at VREF, $&ppm ppm/C"
let rise = $b3 - $b1
let added = rise - rise_a
let at_vref = added / 2
let ppm = abs(at_vref) / (0.6 * 125) * 1e3
echo "case b: V_R3 = $b1 mV at -40 C, $b2 mV at 27 C, $b3 mV at 85 C; rise $&rise mV"
echo "case b: added slope $&added mV on V_CTAT, $&at_vref mV at VREF, $&ppm ppm/C"
let rise = $c3 - $c1
let added = rise - rise_a
let at_vref = added / 2
let ppm = abs(at_vref) / (0.6 * 125) * 1e3
echo "case c: V_R3 = $c1 mV at -40 C, $c2 mV at 27 C, $c3 mV at 85 C; rise $&rise mV"
echo "case c: added slope $&added mV on V_CTAT, $&at_vref mV at VREF, $&ppm ppm/C"
let rise = $d3 - $d1
let added = rise - rise_a
let at_vref = added / 2
let ppm = abs(at_vref) / (0.6 * 125) * 1e3
echo "case d: V_R3 = $d1 mV at -40 C, $d2 mV at 27 C, $d3 mV at 85 C; rise $&rise mV"
echo "case d: added slope $&added mV on V_CTAT, $&at_vref mV at VREF, $&ppm ppm/C"
let rise = $e3 - $e1
let added = rise - rise_a
let at_vref = added / 2
let ppm = abs(at_vref) / (0.6 * 125) * 1e3
echo "case e: V_R3 = $e1 mV at -40 C, $e2 mV at 27 C, $e3 mV at 85 C; rise $&rise mV"
echo "case e: added slope $&added mV on V_CTAT, $&at_vref mV at VREF, $&ppm ppm/C"
.endc

.end
