* pd_chain of two pd_pair, the pair defined inside it
.subckt pd_chain t1 t2 nw
Xp1 t1 mid nw pd_pair
Xp2 mid t2 nw pd_pair

.subckt pd_pair t1 t2 nw
Xr1 t1 mid nw sky130_fd_pr__res_generic_pd w=1 l=1375 $ first half
.include "unit.sp"
.ends pd_pair
.ends pd_chain
