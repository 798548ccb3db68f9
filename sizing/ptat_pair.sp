ptat_pair: one PTAT pair at its bias, each body on its source
@header@

Vg  g 0 @gate@
B1  0 s1 I = @bias@ * (temper + 273.15) / @tr@
Xm1 0 g s1 s1 sky130_fd_pr__@fet@ w=@w@ l=@l@ m=@f1@
B2  0 s2 I = @bias@ * (temper + 273.15) / @tr@
Xm2 0 g s2 s2 sky130_fd_pr__@fet@ w=@w@ l=@l@ m=@f2@

.control
@loop@
.endc

.end
