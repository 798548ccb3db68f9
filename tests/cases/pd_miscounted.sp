study deck whose mark expects two units of res_generic_pd where it holds one
Vnw nw 0 1.8
Va  a 0 0.7
X3  a b nw sky130_fd_pr__res_generic_pd w=1 l=5500
Rb  b 0 1meg
.control
* pd_rs0 lines 2
op
print v(b)
* pd_rs0 probe
.endc
.end
