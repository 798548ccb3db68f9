mismatch_core: the core round an ideal amplifier, with an offset, a ratio error and a step of R1
@header@

Vdd vdd 0 1.8

* ideal amplifier and mirror as in core.sp; vos at the amplifier's input,
* emirror on the current of the q1 branch, rstep in series with R1
Vos pin ptop 0
Vemirror emirror 0 0
Eamp ctl 0 x pin 1e6
B3   vdd ctat I = (1 + v(emirror)) * (1u * max(v(ctl), 0) + 1p)
B1   vdd ptop I = 1u * max(v(ctl), 0) + 1p
Xr3  x ctat vdd r3string
Xq1  0 0 x sky130_fd_pr__pnp_05v5_@device@
Xr1  ptop yr r1string
Rstep yr y 1k
@q2@

.subckt r1string top bottom
@r1units@
.ends r1string

.subckt r3string t0 t@n3@ well
@r3units@
.ends r3string

.control
@rs0@
op
let r1_run = (v(ptop) - v(y)) / (1u * v(ctl) + 1p)
print v(x) v(y) v(ptop) v(ctat) r1_run
alter vos dc = @step@
op
print v(ctat)
alter vos dc = 0
alter vemirror dc = @step@
op
print v(ctat)
alter vemirror dc = 0
alter rstep = 1000 + @step@ * op1.r1_run
op
print v(ctat)
@probe@
.endc

.end
