* the unit of the top folder
Xtop a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
