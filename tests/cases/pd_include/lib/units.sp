* three units of the tt section
Xr1 t1 m1 nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr2 m1 m2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr3 m2 t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
