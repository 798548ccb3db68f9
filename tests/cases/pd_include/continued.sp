* a '+' line after an .include, which would go on the last line of the included file
Vnw nw 0 1.8
X1 a b nw sky130_fd_pr__res_generic_pd
.include cells/unit.sp
+ w=1 l=1375
