* an include that comes back to this file through cells/cycle.sp
Vnw nw 0 1.8
.include cells/cycle.sp
X1 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
