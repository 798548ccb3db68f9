* a line continued by two backslashes, an .include inside .control, which
* ngspice does not follow, and a unit after .end, which ngspice 45 still reads
Vnw nw 0 1.8
X1 a b nw \\
sky130_fd_pr__res_generic_pd w=1 l=1375
.control
.include cells/unit.sp
.endc
.end
X2 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
