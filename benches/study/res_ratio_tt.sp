res_ratio at tt: R3/R1 of the bandgap's core resistors
.lib corners.lib tt
.include res_ratio.cir
.end
