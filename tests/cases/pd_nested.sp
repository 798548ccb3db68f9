* res_generic_pd chain two subcircuits deep, in series with 1 Mohm from 0.7 V
* four units of 1 x 1375 um in an n-well on 1.8 V: 1 x 5500 um in all, as pd_dc.sp
* continuation lines, comments, ';' tails and mixed case, as netlists hold them

.SUBCKT pd_pair T1 T2 NW
Xr1 t1 mid nw sky130_fd_pr__res_generic_pd w=1 l=1375 ; first half
XR2 mid t2 nw
* a comment inside a continued line
+ SKY130_FD_PR__RES_GENERIC_PD w = 1 l = {1375 * 1}
.ENDS pd_pair

.subckt pd_chain t1 t2 nw
Xp1 t1 mid nw pd_pair
Xp2 mid t2 nw pd_pair m=1
.ends

Vnw nw 0 1.8
Va  a 0 0.7
Xbg a b nw pd_chain
Rb  b 0 1meg
