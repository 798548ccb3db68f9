* the unit of cells/, which pick_from.sp finds second
Xcells a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
