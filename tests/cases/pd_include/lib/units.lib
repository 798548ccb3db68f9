* a library of two sections; its lines outside them are not read
X0 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375

.lib tt $ three units
.subckt pd_lib t1 t2 nw
.include units.sp
.ends pd_lib
.endl tt

.lib ss $ one unit
.subckt pd_lib t1 t2 nw
Xr1 t1 t2 nw sky130_fd_pr__res_generic_pd w=1 l=1375
.ends pd_lib
.endl ss
