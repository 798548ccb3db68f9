study deck with res_generic_pd and no pd_rs0 marks
Vnw nw 0 1.8
Va  a 0 0.7
X3  a b nw sky130_fd_pr__res_generic_pd w=1 l=5500
Rb  b 0 1meg
.control
op
print v(b)
.endc
.end
