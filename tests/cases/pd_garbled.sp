* a res_generic_pd pair whose .subckt has no .ends
.subckt pd_pair t1 t2 nw
Xr1 t1 mid nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xr2 mid t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375

Vnw nw 0 1.8
Xbg a b nw pd_pair
