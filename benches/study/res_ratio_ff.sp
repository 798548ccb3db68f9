res_ratio at ff: R3/R1 of the bandgap's core resistors
.lib corners.lib ff
.include res_ratio.cir
.end
