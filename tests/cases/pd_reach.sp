* pd_inner is defined inside pd_outer and used from pd_other too, where
* ngspice 45 does not find it
.subckt pd_outer t1 t2 nw
.subckt pd_inner t1 t2 nw
Xr1 t1 t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
.ends pd_inner
Xi t1 t2 nw pd_inner
.ends pd_outer

.subckt pd_other t1 t2 nw
Xi t1 t2 nw pd_inner
.ends pd_other

Vnw nw 0 1.8
Xo a b nw pd_outer
Xs b c nw pd_other
