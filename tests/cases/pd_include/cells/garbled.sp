* a braced length cut by a '$' comment after a blank
X1 a b nw sky130_fd_pr__res_generic_pd w=1 l={1375 $ um}
