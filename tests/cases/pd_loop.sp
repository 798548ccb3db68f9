* pd_loop instantiates itself, below pd_top
.subckt pd_loop t1 t2 nw
Xr1 t1 mid nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xl mid t2 nw pd_loop
.ends pd_loop

.subckt pd_top t1 t2 nw
Xa t1 t2 nw pd_loop
.ends pd_top

Vnw nw 0 1.8
Xt a b nw pd_top
