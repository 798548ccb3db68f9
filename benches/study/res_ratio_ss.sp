res_ratio at ss: R3/R1 of the bandgap's core resistors
.lib corners.lib ss
.include res_ratio.cir
.end
