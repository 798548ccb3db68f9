* nested and repeated subcircuits, scoped as ngspice 45 scopes them
* pd_pair at the top holds one unit and pd_quad's own pd_pair two; the second
* pd_pair at the top is ignored, as ngspice ignores a redefinition in one scope
* eleven units of 1 x 1375 um in series with 1 Mohm from 0.7 V

.subckt pd_pair t1 t2 nw
Xr1 t1 t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
.ends pd_pair

.subckt pd_quad t1 t2 nw
Xp1 t1 mid nw pd_pair
Xp2 mid t2 nw pd_pair
.subckt pd_pair t1 t2 nw
Xr1 t1 mid nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr2 mid t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
.ends pd_pair
.ends pd_quad

.subckt pd_pair t1 t2 nw
Xr1 t1 m1 nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr2 m1 m2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr3 m2 t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
.ends pd_pair

Vnw nw 0 1.8
Va  a 0 0.7
Xq1 a m1 nw pd_quad
Xq2 m1 m2 nw pd_quad
Xs1 m2 m3 nw pd_pair
Xs2 m3 m4 nw pd_pair
Xs3 m4 b nw pd_pair
Rb  b 0 1meg
