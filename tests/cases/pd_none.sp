* kit devices and plain resistors, no res_generic_pd
.subckt pd_other t1 t2 sub
Xr1 t1 mid sub sky130_fd_pr__res_xhigh_po w=0.35 l=20
R2  mid t2 10k
.ends pd_other

Vsub sub 0 0
Xo a b sub pd_other
Xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
