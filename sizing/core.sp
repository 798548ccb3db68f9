core: the bandgap core round an ideal amplifier
@header@

Vdd vdd 0 1.8

* ideal amplifier and mirror, 1 uA/V into both branches
* 1 pA more in each branch, so that the zero-current state is no solution
Eamp ctl 0 x ptop 1e6
B3   vdd ctat I = 1u * max(v(ctl), 0) + 1p
B1   vdd ptop I = 1u * max(v(ctl), 0) + 1p
Xr3  x ctat vdd r3string
Xq1  0 0 x sky130_fd_pr__pnp_05v5_@device@
Xr1  ptop y r1string
Xq2  0 0 y sky130_fd_pr__pnp_05v5_@device@ m=@n@

.subckt r1string top bottom
@r1units@
.ends r1string

* nodes t0 (Q1's emitter) to t@n3@ (V_CTAT), one unit apart
.subckt r3string t0 t@n3@ well
@r3units@
.ends r3string

.control
@rs0@
@loop@
.endc

.end
